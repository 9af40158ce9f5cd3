v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -220 0 0 0 {name=p1 lab=in}
C {opin.sym} 540 -20 0 0 {name=p2 lab=dout}
C {iopin.sym} -220 -300 0 1 {name=p3 lab=vdd}
C {iopin.sym} 540 -300 0 0 {name=p4 lab=vddl}
C {iopin.sym} -220 300 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 100 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MNL l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 20 160 0 0 {name=l2 lab=nl}
C {lab_pin.sym} -60 220 0 0 {name=l3 lab=vddl}
C {lab_wire.sym} 70 -20 0 0 {name=l4 lab=o1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -220 -300 20 -300 {}
N 20 -300 100 -300 {}
N 260 -300 320 -300 {}
N 320 -300 540 -300 {}
N -220 300 20 300 {}
N 20 300 120 300 {}
N 120 300 320 300 {}
N 320 300 420 300 {}
N 420 300 540 300 {}
N 20 -180 20 -150 {}
N 20 -300 20 -180 {}
N 20 100 40 100 {}
N 20 220 20 250 {}
N 20 250 20 300 {}
N 20 130 20 160 {}
N 20 160 20 190 {}
N -60 220 -20 220 {}
N -220 0 -100 0 {}
N -100 -150 -20 -150 {}
N -100 -150 -100 0 {}
N -100 0 -100 100 {}
N -100 100 -20 100 {}
N 20 -120 20 -20 {}
N 20 -20 20 70 {}
N 320 -180 320 -150 {}
N 320 -300 320 -180 {}
N 320 100 320 130 {}
N 320 130 320 300 {}
N 20 -20 70 -20 {}
N 70 -20 120 -20 {}
N 120 -20 240 -20 {}
N 240 -150 280 -150 {}
N 240 -150 240 -20 {}
N 240 -20 240 100 {}
N 240 100 280 100 {}
N 320 -120 320 -20 {}
N 320 -20 320 70 {}
N 320 -20 420 -20 {}
N 420 -20 540 -20 {}
T {outbuf: vdd-level comparator output to a vddl-level dout (dout = 1 when in is high)} -220 -470 0 0 0.25 0.25 {}
T {as, ad, ps, pd unset: the models compute junction areas from w and ng} -220 -430 0 0 0.18 0.18 {}
T {MP1: fast pull-up of o1} 60 -200 0 0 0.15 0.15 {}
T {MN1: switch only, least drain on o1} -200 40 0 0 0.15 0.15 {}
T {MNL l=16u: crowbar <= 1 uA at fast} -200 250 0 0 0.15 0.15 {}
T {(l=12u drew 1.02 uA)} -200 270 0 0 0.15 0.15 {}
T {MP2 2x MN2: vsg only vddl} 360 -200 0 0 0.15 0.15 {}
T {both small: o1 falls on the limiter's 0.2 uA at slow} 360 -180 0 0 0.15 0.15 {}
