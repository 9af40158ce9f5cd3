* outbuf, extracted by Magic
.subckt outbuf in dout vdd vddl vss
X0 o1 vss pl pn sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=15u pre_layout=0
X1 vss in o1 vss sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X2 pl in pn pn sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X3 pn vdd vdd vss sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X4 vddl o1 dout vddl sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X5 dout o1 vss vss sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
Cw0 dout in 4.189e-17
Cw1 o1 vdd 3.4e-16
.ends outbuf
