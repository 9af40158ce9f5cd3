v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {opin.sym} -600 -360 0 0 {name=p2 lab=dout}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vddl}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vss}
T {outbuf: 3.3 V -> 1.2 V output buffer, non-inverting (dout = 1 when in is high)} -600 -550 0 0 0.3 0.3 {}
T {first stage on vdd with a vddl-gated current limiter (crowbar <= 1 uA), second an hv inverter on vddl} -600 -520 0 0 0.3 0.3 {}
T {as, ad, ps, pd left unset: the kit's models compute the junction areas from w and ng.} -600 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=o1}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=in}
T {MP1: w=1u l=0.5u, first-stage pull-up on vdd: strong against the limited pull-down, so o1 rises in a few ns; off (vsg 0) once in reaches vdd; the stage trips near vdd - |Vtp|, where out is driven (not resting) in data mode} 60 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=o1}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=nl}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=in}
T {MN1: w=1u l=0.5u, first-stage pull-down in series with MNL: minimum-size switch, MNL sets the current, not MN1} 460 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNL l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=nl}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=vddl}
T {MNL: w=0.5u l=16u, current limiter with its gate on vddl (the cell has no bias pin): saturated at 0.48 uA tt; l=16u keeps the crowbar with in resting at the trip under 1 uA at fast (l=12u gave 1.02 uA at ff, 1.32 V, 125 C); 0.2 uA at slow still pulls o1 (about 10 fF) down in tens of ns} 860 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vddl}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=dout}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vddl}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=o1}
T {MP2: w=2u l=0.45u (hv minimum L), vddl inverter pull-up: twice MN2's width for the weaker hv PMOS, which has only vsg = vddl = 1.08 V at slow; its gate reaches vdd > vddl, so it is fully off then} 1260 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=dout}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=o1}
T {MN2: w=1u l=0.45u (hv minimum L), vddl inverter pull-down: its gate swings to vdd, so it is strong; dout at vddl level, dout = 1 when in = 1; drives one sg13g2_buf_1 input + 10 fF} 1660 -60 0 0 0.15 0.15 {}
C {capa.sym} 2000 0 0 0 {name=CW_o1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -30 0 1 {name=l21 lab=o1}
C {lab_pin.sym} 2000 30 0 1 {name=l22 lab=vss}
T {CW_o1: 2 fF, estimated wire load on o1 (a few um of metal), not a device} 2030 -60 0 0 0.15 0.15 {}
C {capa.sym} 0 200 0 0 {name=CW_dout m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 170 0 1 {name=l23 lab=dout}
C {lab_pin.sym} 0 230 0 1 {name=l24 lab=vss}
T {CW_dout: 2 fF, estimated wire load on dout inside the cell, not a device} 30 140 0 0 0.15 0.15 {}
