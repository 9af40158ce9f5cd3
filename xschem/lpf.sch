v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -250 0 0 {name=p1 lab=pk}
C {opin.sym} 1260 -250 0 0 {name=p2 lab=env}
C {opin.sym} 1260 50 0 0 {name=p3 lab=mean}
C {ipin.sym} -1260 280 0 0 {name=p4 lab=tie}
C {iopin.sym} -1260 -400 0 1 {name=p5 lab=vdd}
C {iopin.sym} -1260 -320 0 1 {name=p6 lab=vddl}
C {iopin.sym} -1260 420 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -150 0 0 {name=MLI2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 150 0 0 {name=MLI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} -1040 0 0 0 {name=l1 lab=tie_b}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -150 0 0 {name=MLP1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -150 0 0 {name=MLP2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 150 0 0 {name=MLN1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 150 0 0 {name=MLN2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} -780 40 0 0 {name=l2 lab=tie_x}
C {lab_wire.sym} -480 40 0 0 {name=l3 lab=tie_hv}
C {sg13g2_pr/rppd.sym} 0 -250 3 0 {name=R1A w=0.5u l=178.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 60 -250 0 0 {name=l7 lab=n1}
C {sg13g2_pr/cap_cmim.sym} 100 -190 0 0 {name=C1A model=cap_cmim w=24.1u l=24.1u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -140 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 270 -250 3 0 {name=R1B w=0.5u l=910u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 450 -190 0 0 {name=C1B model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 450 -140 0 1 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 270 50 3 0 {name=R2_0 w=0.5u l=1000u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 310 50 0 0 {name=l12 lab=m1}
C {sg13g2_pr/rppd.sym} 350 50 3 0 {name=R2_1 w=0.5u l=1000u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 390 50 0 0 {name=l13 lab=m2}
C {sg13g2_pr/rppd.sym} 430 50 3 0 {name=R2_2 w=0.5u l=1000u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 470 50 0 0 {name=l14 lab=m3}
C {sg13g2_pr/rppd.sym} 510 50 3 0 {name=R2_3 w=0.5u l=1000u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 550 50 0 0 {name=l15 lab=m4}
C {sg13g2_pr/rppd.sym} 590 50 3 0 {name=R2_4 w=0.5u l=1000u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 630 50 0 0 {name=l16 lab=m5}
C {sg13g2_pr/rppd.sym} 670 50 3 0 {name=R2_5 w=0.5u l=1000u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 710 50 0 0 {name=l17 lab=m6}
C {sg13g2_pr/rppd.sym} 750 50 3 0 {name=R2_6 w=0.5u l=1000u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 790 50 0 0 {name=l18 lab=m7}
C {sg13g2_pr/rppd.sym} 830 50 3 0 {name=R2_7 w=0.5u l=1000u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 870 50 0 0 {name=l19 lab=m8}
C {sg13g2_pr/rppd.sym} 910 50 3 0 {name=R2_8 w=0.5u l=1000u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 950 50 0 0 {name=l20 lab=m9}
C {sg13g2_pr/rppd.sym} 990 50 3 0 {name=R2_9 w=0.5u l=1000u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1100 110 0 0 {name=C2 model=cap_cmim w=44.15u l=44.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 160 0 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 250 3 0 {name=MT l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 650 200 0 1 {name=l23 lab=vss}
N -1260 -400 -780 -400 {}
N -780 -400 -480 -400 {}
N -480 -400 -400 -400 {}
N -1260 -320 -1080 -320 {}
N -1080 -320 -1000 -320 {}
N -1260 420 -1080 420 {}
N -1080 420 -780 420 {}
N -780 420 -480 420 {}
N -480 420 -400 420 {}
N -1080 -180 -1080 -150 {}
N -1080 -320 -1080 -180 {}
N -1080 150 -1080 180 {}
N -1080 180 -1080 420 {}
N -1120 -150 -1120 0 {}
N -1120 0 -1120 150 {}
N -1120 150 -1120 280 {}
N -1080 -120 -1080 0 {}
N -1080 0 -1080 120 {}
N -780 -180 -780 -150 {}
N -780 -400 -780 -180 {}
N -480 -180 -480 -150 {}
N -480 -400 -480 -180 {}
N -780 150 -780 180 {}
N -780 180 -780 420 {}
N -480 150 -480 180 {}
N -480 180 -480 420 {}
N -780 -120 -780 -40 {}
N -780 -40 -780 40 {}
N -780 40 -780 120 {}
N -480 -120 -480 -60 {}
N -480 -60 -480 40 {}
N -480 40 -480 120 {}
N -780 -40 -680 -40 {}
N -680 -40 -600 -40 {}
N -600 -150 -600 -40 {}
N -600 -150 -520 -150 {}
N -860 -150 -820 -150 {}
N -860 -220 -860 -150 {}
N -860 -220 -440 -220 {}
N -440 -220 -440 -60 {}
N -480 -60 -440 -60 {}
N -1080 0 -1040 0 {}
N -1040 0 -1000 0 {}
N -1000 0 -1000 230 {}
N -1000 230 -560 230 {}
N -560 150 -560 230 {}
N -560 150 -520 150 {}
N -1260 280 -1120 280 {}
N -1120 280 -860 280 {}
N -860 150 -860 280 {}
N -860 150 -820 150 {}
N -300 -250 -30 -250 {}
N 30 -250 60 -250 {}
N 60 -250 100 -250 {}
N 100 -250 160 -250 {}
N 160 -250 200 -250 {}
N 200 -250 240 -250 {}
N 100 -250 100 -220 {}
N 100 -160 100 -140 {}
N 240 -250 240 -250 {}
N 300 -250 450 -250 {}
N 450 -250 550 -250 {}
N 550 -250 1260 -250 {}
N 450 -250 450 -220 {}
N 450 -160 450 -140 {}
N 200 -250 200 50 {}
N 200 50 240 50 {}
N 300 50 310 50 {}
N 310 50 320 50 {}
N 380 50 390 50 {}
N 390 50 400 50 {}
N 460 50 470 50 {}
N 470 50 480 50 {}
N 540 50 550 50 {}
N 550 50 560 50 {}
N 620 50 630 50 {}
N 630 50 640 50 {}
N 700 50 710 50 {}
N 710 50 720 50 {}
N 780 50 790 50 {}
N 790 50 800 50 {}
N 860 50 870 50 {}
N 870 50 880 50 {}
N 940 50 950 50 {}
N 950 50 960 50 {}
N 1020 50 1050 50 {}
N 1050 50 1100 50 {}
N 1100 50 1150 50 {}
N 1150 50 1180 50 {}
N 1180 50 1260 50 {}
N 1100 50 1100 80 {}
N 1100 140 1100 160 {}
N 1150 50 1180 50 {}
N 200 230 620 230 {}
N 200 50 200 230 {}
N 680 230 1050 230 {}
N 1050 50 1050 230 {}
N 650 200 650 230 {}
N 650 270 650 340 {}
N -440 340 650 340 {}
N -440 230 -440 340 {}
N -440 -60 -440 230 {}
T {lpf: envelope filter (two R1-C1 sections) to env, R2-C2 from n1 to mean, tie switch with its shifter} -1260 -560 0 0 0.25 0.25 {}
T {resistors rppd (corner spread 0.83-1.2x), bodies on vss; MOS as, ad, ps, pd unset (models compute them from w, ng)} -1260 -520 0 0 0.18 0.18 {}
T {inverter on vddl} -1150 -270 0 0 0.15 0.15 {}
T {MLP long, MLN wide: NMOS wins at} -860 -280 0 0 0.15 0.15 {}
T {vgs 1.08 V against vdd 3.6 V (ss, -40 C)} -860 -260 0 0 0.15 0.15 {}
T {R1A 92 kohm, C1A 0.87 pF: first pole 85 ns;} -120 -340 0 0 0.15 0.15 {}
T {R1A alone charges the tied node} -120 -320 0 0 0.15 0.15 {}
T {R1B 468 kohm, C1B 0.12 pF: second pole 95 ns;} 250 -340 0 0 0.15 0.15 {}
T {more R1B, less R1A: ripple at fast 1.39 mV} 250 -320 0 0 0.15 0.15 {}
T {R2: 10 x 514 kohm in series, its substrate capacitance spread along the line} 300 -20 0 0 0.15 0.15 {}
T {C2 2.92 pF: R2 (C2 + half the R2 parasitic} 1060 180 0 0 0.15 0.15 {}
T {+ drawn wiring) = 17.5 us at tt, 14.5-21 us} 1060 200 0 0 0.15 0.15 {}
T {MT: about 10 kohm at vdd gate, small against R1A;} 700 280 0 0 0.15 0.15 {}
T {about 2 fC of channel charge at release} 700 300 0 0 0.15 0.15 {}
