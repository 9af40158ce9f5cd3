v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -220 0 0 0 {name=p1 lab=in}
C {opin.sym} 540 -20 0 0 {name=p2 lab=dout}
C {iopin.sym} -220 -390 0 1 {name=p3 lab=vdd}
C {iopin.sym} 540 -300 0 0 {name=p4 lab=vddl}
C {iopin.sym} -220 300 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MPL l=17u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=MP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -240 0 0 {name=l5 lab=in}
C {lab_pin.sym} -60 -150 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 40 -240 0 1 {name=l6 lab=pn}
C {lab_pin.sym} 40 -150 0 1 {name=l7 lab=pn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -330 0 0 {name=MDN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -330 0 1 {name=l10 lab=vss}
C {lab_wire.sym} 20 -285 0 0 {name=l11 lab=pn}
C {lab_wire.sym} 20 -195 0 0 {name=l8 lab=pl}
C {lab_pin.sym} 40 100 0 1 {name=l1 lab=vss}
C {lab_wire.sym} 70 -20 0 0 {name=l4 lab=o1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=MP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -220 -390 -40 -390 {}
N -40 -390 20 -390 {}
N 20 -390 20 -360 {}
N -40 -390 -40 -330 {}
N -40 -330 -20 -330 {}
N 20 -330 40 -330 {}
N 260 -300 320 -300 {}
N 320 -300 540 -300 {}
N -220 300 20 300 {}
N 20 300 120 300 {}
N 120 300 320 300 {}
N 320 300 420 300 {}
N 420 300 540 300 {}
N 20 100 40 100 {}
N -220 0 -100 0 {}
N -60 -150 -20 -150 {}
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
N 20 -300 20 -270 {}
N 20 -210 20 -195 {}
N 20 -195 20 -180 {}
N -60 -240 -20 -240 {}
N 20 -240 40 -240 {}
N 20 -150 40 -150 {}
N 20 130 20 300 {}
T {outbuf: vdd-level comparator output to a vddl-level dout (dout = 1 when in is high)} -220 -470 0 0 0.25 0.25 {}
T {as, ad, ps, pd unset: the models compute junction areas from w and ng} -220 -430 0 0 0.18 0.18 {}
T {MP2 2x MN2: vsg only vddl} 360 -200 0 0 0.15 0.15 {}
T {MP2, MN2: flip when o1 has risen about 0.5 V} 360 -180 0 0 0.15 0.15 {}
T {MDN: o1, pl and pn rest a body-raised vt (0.58-0.64 V) below vdd} 60 -400 0 0 0.15 0.15 {}
T {so no kick of in lifts a node of the stack past vdd} 60 -380 0 0 0.15 0.15 {}
T {MP1: switch only, holds pl at pn} 60 -270 0 0 0.15 0.15 {}
T {MPL w=0.3u l=17u, gate vss: crowbar <= 1 uA (fast: 0.65 at the trip, 0.81 at most)} 60 -130 0 0 0.15 0.15 {}
T {(vsg = pn: MDN's drop grows with the current)} 60 -110 0 0 0.15 0.15 {}
T {MP1, MPL wells on pn: o1's dips pass no well on vdd} 60 -90 0 0 0.15 0.15 {}
T {MPL next to o1: in kicks o1 only through MN1} 60 -70 0 0 0.15 0.15 {}
T {MN1: unlimited pull-down, trips near its vt} -200 40 0 0 0.15 0.15 {}
