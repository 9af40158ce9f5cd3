v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -720 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -720 -120 0 0 {name=p2 lab=inn}
C {opin.sym} 940 80 0 0 {name=p3 lab=out}
C {iopin.sym} 360 -170 0 0 {name=p4 lab=dp}
C {iopin.sym} -820 -170 0 1 {name=p5 lab=dn}
C {ipin.sym} -760 880 0 0 {name=p6 lab=hyst_en}
C {ipin.sym} -1460 -400 0 0 {name=p7 lab=ibias}
C {opin.sym} -1460 100 0 0 {name=p8 lab=vbn}
C {iopin.sym} -1460 -500 0 0 {name=p9 lab=vdd}
C {iopin.sym} -760 720 0 0 {name=p10 lab=vddl}
C {iopin.sym} -1460 500 0 0 {name=p11 lab=vss}
N -1460 -500 940 -500 {}
N -1460 500 940 500 {}
C {sg13g2_pr/rppd.sym} -1340 -300 0 0 {name=R0 w=0.5u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 100 0 0 {name=MB0 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1460 -400 -1180 -400 {}
N -1340 -330 -1340 -400 {}
N -1180 -400 -1180 70 {}
N -1340 -270 -1340 100 {}
N -1460 100 -1340 100 {}
N -1340 100 -1220 100 {}
N -1180 100 -1180 130 {}
N -1180 130 -1180 500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1040 300 0 0 {name=MNB1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1340 100 -1340 300 {}
N -1340 300 -1060 300 {}
N -1020 300 -1020 330 {}
N -1020 330 -1020 500 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1040 -300 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1020 -300 -1020 -330 {}
N -1020 -330 -1020 -500 {}
N -1020 270 -1020 -270 {}
N -1060 -300 -1080 -300 {}
N -1080 -300 -1080 -220 {}
N -1080 -220 -1020 -220 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -300 0 0 {name=MPT[4:0] l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1020 -220 -940 -220 {}
N -940 -220 -940 -300 {}
N -940 -300 -920 -300 {}
N -880 -300 -880 -330 {}
N -880 -330 -880 -500 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -200 0 0 {name=M1[1:0] l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -200 0 0 {name=M2[1:0] l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -880 -270 -880 -250 {}
N -880 -250 180 -250 {}
N 180 -250 180 -230 {}
N -580 -250 -580 -230 {}
C {lab_pin.sym} -580 -200 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -200 0 1 {name=l2 lab=vdd}
N -720 -200 -620 -200 {}
N -720 -120 120 -120 {}
N 120 -120 120 -200 {}
N 120 -200 140 -200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 350 0 0 {name=M3[6:0] l=4.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 350 0 1 {name=M4[6:0] l=4.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -80 0 0 {name=MC1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -80 0 0 {name=MC2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -580 -170 -580 -110 {}
N -580 -50 -580 320 {}
N 180 -170 180 -110 {}
N 180 -50 180 320 {}
C {lab_pin.sym} -620 -80 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 140 -80 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -580 -80 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -80 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -580 -170 0 1 {name=l7 lab=dn}
C {lab_pin.sym} 180 -170 0 1 {name=l8 lab=dp}
N -620 350 -640 350 {}
N -640 350 -640 290 {}
N -640 290 -580 290 {}
N 220 350 240 350 {}
N 240 350 240 290 {}
N 240 290 180 290 {}
N -580 350 -580 380 {}
N -580 380 -580 500 {}
N 180 350 180 380 {}
N 180 380 180 500 {}
N -820 0 -580 0 {}
N 180 0 360 0 {}
N -820 -170 -580 -170 {}
N 180 -170 360 -170 {}
C {lab_pin.sym} -820 0 0 0 {name=l31 lab=tn}
C {lab_pin.sym} 360 0 0 1 {name=l32 lab=tp}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 350 0 0 {name=M20[5:0] l=4.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 350 0 1 {name=M10[5:0] l=4.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 350 0 0 {name=M20h[1:0] l=4.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 350 0 1 {name=M10h[1:0] l=4.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 200 0 0 {name=MS20 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 200 0 1 {name=MS10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -580 100 -280 100 {}
N -420 170 -420 100 {}
N -280 320 -280 100 {}
N 180 100 -120 100 {}
N 20 170 20 100 {}
N -120 320 -120 100 {}
N -420 230 -420 320 {}
N 20 230 20 320 {}
C {lab_pin.sym} -460 200 0 0 {name=l9 lab=hyst_hv}
C {lab_pin.sym} 60 200 0 1 {name=l10 lab=hyst_hv}
C {lab_pin.sym} -420 200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
N -280 350 -280 380 {}
N -280 380 -280 500 {}
N -120 350 -120 380 {}
N -120 380 -120 500 {}
N -420 350 -420 380 {}
N -420 380 -420 500 {}
N 20 350 20 380 {}
N 20 380 20 500 {}
C {lab_pin.sym} -320 350 0 0 {name=l13 lab=tp}
C {lab_pin.sym} -460 350 0 0 {name=l14 lab=tp}
C {lab_pin.sym} -80 350 0 1 {name=l15 lab=tn}
C {lab_pin.sym} 60 350 0 1 {name=l16 lab=tn}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 350 0 0 {name=M6[1:0] l=2.7u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 350 0 0 {name=M5[1:0] l=2.7u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 -200 520 -230 {}
N 520 -230 520 -500 {}
N 720 -200 720 -230 {}
N 720 -230 720 -500 {}
N 720 350 720 380 {}
N 720 380 720 500 {}
N 520 350 520 380 {}
N 520 380 520 500 {}
N 520 -170 520 320 {}
N 720 -170 720 320 {}
N 480 -200 460 -200 {}
N 460 -200 460 -120 {}
N 460 -120 520 -120 {}
N 680 -200 600 -200 {}
N 600 -200 600 -120 {}
N 600 -120 520 -120 {}
C {lab_pin.sym} 480 350 0 0 {name=l17 lab=tp}
C {lab_pin.sym} 680 350 0 0 {name=l18 lab=tn}
N 720 80 940 80 {}
N -760 720 -440 720 {}
N -240 720 160 720 {}
C {lab_pin.sym} 160 720 0 1 {name=l19 lab=vdd}
N -760 1100 160 1100 {}
C {lab_pin.sym} 160 1100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 800 0 0 {name=MLI2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 960 0 0 {name=MLI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -480 800 -480 770 {}
N -480 770 -480 720 {}
N -480 960 -480 990 {}
N -480 990 -480 1100 {}
N -520 800 -540 800 {}
N -540 800 -540 960 {}
N -540 960 -520 960 {}
N -760 880 -540 880 {}
N -480 830 -480 880 {}
N -480 880 -480 930 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 800 0 0 {name=MLP1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 960 0 0 {name=MLN1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 800 0 0 {name=MLP2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 960 0 0 {name=MLN2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -180 800 -180 770 {}
N -180 770 -180 720 {}
N 120 800 120 770 {}
N 120 770 120 720 {}
N -180 960 -180 990 {}
N -180 990 -180 1100 {}
N 120 960 120 990 {}
N 120 990 120 1100 {}
N -180 830 -180 880 {}
N -180 880 -180 930 {}
N 120 830 120 880 {}
N 120 880 120 930 {}
C {lab_pin.sym} -180 880 0 1 {name=l21 lab=hyst_hvb}
C {lab_pin.sym} 120 880 0 1 {name=l22 lab=hyst_hv}
C {lab_pin.sym} -220 800 0 0 {name=l23 lab=hyst_hv}
C {lab_pin.sym} 80 800 0 0 {name=l24 lab=hyst_hvb}
N -220 960 -260 960 {}
N -260 960 -260 1040 {}
N -260 1040 -540 1040 {}
N -540 1040 -540 960 {}
N -480 880 -400 880 {}
N -400 880 -400 1060 {}
N -400 1060 40 1060 {}
N 40 1060 40 960 {}
N 40 960 80 960 {}
C {lab_pin.sym} -400 880 0 0 {name=l25 lab=hbl}
T {comparator: PMOS pair with cascodes, NMOS diode loads with cross-coupled unit fingers, current-limited output} -300 -475 0 0 0.2 0.2 {}
T {hyst_en = 1: A = (6+2)/7 = 8/7, hysteresis; hyst_en = 0: A_cal = 6/7, no latch (SAR)} -300 -445 0 0 0.2 0.2 {}
T {as, ad, ps, pd unset: the models compute the junctions from w and ng} -300 -415 0 0 0.2 0.2 {}
T {R0: ibias and vbn are one node} -1330 -250 0 0 0.2 0.2 {}
T {MB0: master diode, 1 uA a 1u/4u unit} -1330 170 0 0 0.2 0.2 {}
T {MPB, MPT: 1 uA units; 5 uA tail for 0.5 us at 4 mV, fast} -1100 -460 0 0 0.2 0.2 {}
T {M1, M2: 2 x 20u/1u, weak inversion (gm/Id near 20)} -540 -300 0 0 0.2 0.2 {}
T {MC1, MC2: cascodes, gate on vss: tn, tp swing off the input gates} -540 -40 0 0 0.2 0.2 {}
T {dn, dp ports: the trim DAC sinks here, its switched nodes kept off tn, tp} -540 -10 0 0 0.2 0.2 {}
T {M3, M4 diodes: 7 units 0.5u/4.5u, area for sigma(hyst) against delay} -640 560 0 0 0.2 0.2 {}
T {M10, M20: 6 units always on; M10h, M20h: 2 units on with hyst_en} -640 590 0 0 0.2 0.2 {}
T {MS10, MS20: finger switches, gate at vdd level} -640 620 0 0 0.2 0.2 {}
T {M5, M6: 2 units 0.3u/2.7u, the loads' W/L on less area} 440 560 0 0 0.2 0.2 {}
T {M7, M8: 1u/4u, long for matching} 440 590 0 0 0.2 0.2 {}
T {hyst_en shifter: MLN 4u/0.5u beat the weak MLP at ss, -40 C} -240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} -1020 -220 0 1 {name=l26 lab=pb}
C {lab_pin.sym} -580 -250 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 520 -120 0 1 {name=l28 lab=pm}
C {lab_pin.sym} -420 230 0 1 {name=l29 lab=h20}
C {lab_pin.sym} 20 230 0 0 {name=l30 lab=h10}
