v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 4560 80 0 0 {name=p1 lab=tp}
C {iopin.sym} 4560 40 0 0 {name=p2 lab=tn}
C {ipin.sym} -360 360 0 0 {name=p3 lab=trim0}
C {ipin.sym} -360 400 0 0 {name=p4 lab=trim1}
C {ipin.sym} -360 440 0 0 {name=p5 lab=trim2}
C {ipin.sym} -360 480 0 0 {name=p6 lab=trim3}
C {ipin.sym} -360 520 0 0 {name=p7 lab=trim4}
C {ipin.sym} -360 560 0 0 {name=p8 lab=trim5}
C {ipin.sym} -360 300 0 0 {name=p9 lab=vbn}
C {iopin.sym} -360 -20 0 1 {name=p10 lab=vdd}
C {iopin.sym} -360 610 0 1 {name=p11 lab=vddl}
C {iopin.sym} -360 660 0 1 {name=p12 lab=vss}
N -360 -20 20 -20 {lab=vdd}
N 20 -20 220 -20 {lab=vdd}
N -360 660 20 660 {lab=vss}
N 20 660 220 660 {lab=vss}
N 220 660 800 660 {lab=vss}
N 800 660 1320 660 {lab=vss}
N 1320 660 1840 660 {lab=vss}
N 1840 660 2360 660 {lab=vss}
N 2360 660 2880 660 {lab=vss}
N 2880 660 3400 660 {lab=vss}
N 3400 660 3920 660 {lab=vss}
N 3920 660 4300 660 {lab=vss}
T {reference: 0.255 uA from vbn, copied into 18 unit diodes} -200 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNR0 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 300 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 380 0 0 {name=MNR1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=MNR2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 460 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=MNR3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=l4 lab=vss}
N 20 330 20 350 {lab=sr1}
N 20 410 20 430 {lab=sr2}
N 20 490 20 510 {lab=sr3}
N 20 570 20 660 {lab=vss}
C {lab_wire.sym} 20 340 0 0 {name=l5 lab=sr1}
C {lab_wire.sym} 20 420 0 0 {name=l6 lab=sr2}
C {lab_wire.sym} 20 500 0 0 {name=l7 lab=sr3}
N -360 300 -20 300 {lab=vbn}
N -20 300 -20 380 {lab=vbn}
N -20 380 -20 460 {lab=vbn}
N -20 460 -20 540 {lab=vbn}
T {MNR0-3: w=1u l=4u each,} -330 200 0 0 0.2 0.2 {}
T {four in series as one l=16u} -330 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=MPR l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 140 0 0 {name=MPM l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 140 0 1 {name=l9 lab=vdd}
N 20 -20 20 110 {lab=vdd}
N 220 -20 220 110 {lab=vdd}
N 20 170 20 200 {lab=pr}
N 20 200 20 270 {lab=pr}
N -20 140 -20 200 {lab=pr}
N -20 200 20 200 {lab=pr}
N 20 200 180 200 {lab=pr}
C {lab_wire.sym} 100 200 0 0 {name=l10 lab=pr}
N 180 200 180 140 {lab=pr}
T {MPR, MPM: w=2u l=4u, 1:1, long to match} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MD[17:0] l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 300 0 1 {name=l11 lab=vss}
N 220 170 220 230 {lab=vbd}
N 220 230 220 270 {lab=vbd}
N 180 230 220 230 {lab=vbd}
N 180 230 180 300 {lab=vbd}
N 180 300 180 600 {lab=vbd}
C {lab_wire.sym} 200 230 0 0 {name=l12 lab=vbd}
N 220 330 220 660 {lab=vss}
T {MD[17:0]: w=1u l=16u, the unit's size:} 260 340 0 0 0.2 0.2 {}
T {18 share 0.255 uA, I_u = 14 nA} 260 360 0 0 0.2 0.2 {}
N 180 600 760 600 {lab=vbd}
N 760 600 1280 600 {lab=vbd}
N 1280 600 1800 600 {lab=vbd}
N 1800 600 2320 600 {lab=vbd}
N 2320 600 2840 600 {lab=vbd}
N 2840 600 3360 600 {lab=vbd}
N 3360 600 3880 600 {lab=vbd}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 520 0 0 {name=MU0 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 520 0 1 {name=l13 lab=vss}
N 760 520 760 600 {lab=vbd}
N 800 550 800 660 {lab=vss}
N 800 420 800 490 {lab=u0}
C {lab_wire.sym} 900 420 0 0 {name=l14 lab=u0}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MSP0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l16 lab=trim0}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=MI0p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 200 0 1 {name=l17 lab=vddl}
C {lab_pin.sym} 800 170 0 1 {name=l18 lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 320 0 0 {name=MI0n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 320 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 800 350 0 1 {name=l20 lab=vss}
N 760 200 760 260 {lab=trim0}
N 760 260 760 320 {lab=trim0}
N 700 260 760 260 {lab=trim0}
C {lab_pin.sym} 700 260 0 0 {name=l21 lab=trim0}
N 800 230 800 260 {lab=tb0}
N 800 260 800 290 {lab=tb0}
N 800 260 900 260 {lab=tb0}
N 900 260 900 300 {lab=tb0}
N 900 300 940 300 {lab=tb0}
C {lab_wire.sym} 840 260 0 0 {name=l22 lab=tb0}
N 620 330 620 420 {lab=u0}
N 620 420 800 420 {lab=u0}
N 620 270 620 80 {lab=tp}
T {bit 0: 1 unit} 640 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 300 0 0 {name=MSN0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 1 {name=l23 lab=vss}
N 980 330 980 420 {lab=u0}
N 800 420 980 420 {lab=u0}
N 980 270 980 40 {lab=tn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 520 0 0 {name=MU1[1:0] l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 520 0 1 {name=l24 lab=vss}
N 1280 520 1280 600 {lab=vbd}
N 1320 550 1320 660 {lab=vss}
N 1320 420 1320 490 {lab=u1}
C {lab_wire.sym} 1420 420 0 0 {name=l25 lab=u1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 300 0 0 {name=MSP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 300 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1100 300 0 0 {name=l27 lab=trim1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MI1p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 200 0 1 {name=l28 lab=vddl}
C {lab_pin.sym} 1320 170 0 1 {name=l29 lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 320 0 0 {name=MI1n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 320 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1320 350 0 1 {name=l31 lab=vss}
N 1280 200 1280 260 {lab=trim1}
N 1280 260 1280 320 {lab=trim1}
N 1220 260 1280 260 {lab=trim1}
C {lab_pin.sym} 1220 260 0 0 {name=l32 lab=trim1}
N 1320 230 1320 260 {lab=tb1}
N 1320 260 1320 290 {lab=tb1}
N 1320 260 1420 260 {lab=tb1}
N 1420 260 1420 300 {lab=tb1}
N 1420 300 1460 300 {lab=tb1}
C {lab_wire.sym} 1360 260 0 0 {name=l33 lab=tb1}
N 1140 330 1140 420 {lab=u1}
N 1140 420 1320 420 {lab=u1}
N 1140 270 1140 80 {lab=tp}
T {bit 1: 2 units} 1160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 300 0 0 {name=MSN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 300 0 1 {name=l34 lab=vss}
N 1500 330 1500 420 {lab=u1}
N 1320 420 1500 420 {lab=u1}
N 1500 270 1500 40 {lab=tn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 520 0 0 {name=MU2[3:0] l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 520 0 1 {name=l35 lab=vss}
N 1800 520 1800 600 {lab=vbd}
N 1840 550 1840 660 {lab=vss}
N 1840 420 1840 490 {lab=u2}
C {lab_wire.sym} 1940 420 0 0 {name=l36 lab=u2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 300 0 0 {name=MSP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 300 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l38 lab=trim2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 200 0 0 {name=MI2p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 200 0 1 {name=l39 lab=vddl}
C {lab_pin.sym} 1840 170 0 1 {name=l40 lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 320 0 0 {name=MI2n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 320 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1840 350 0 1 {name=l42 lab=vss}
N 1800 200 1800 260 {lab=trim2}
N 1800 260 1800 320 {lab=trim2}
N 1740 260 1800 260 {lab=trim2}
C {lab_pin.sym} 1740 260 0 0 {name=l43 lab=trim2}
N 1840 230 1840 260 {lab=tb2}
N 1840 260 1840 290 {lab=tb2}
N 1840 260 1940 260 {lab=tb2}
N 1940 260 1940 300 {lab=tb2}
N 1940 300 1980 300 {lab=tb2}
C {lab_wire.sym} 1880 260 0 0 {name=l44 lab=tb2}
N 1660 330 1660 420 {lab=u2}
N 1660 420 1840 420 {lab=u2}
N 1660 270 1660 80 {lab=tp}
T {bit 2: 4 units} 1680 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MSN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 300 0 1 {name=l45 lab=vss}
N 2020 330 2020 420 {lab=u2}
N 1840 420 2020 420 {lab=u2}
N 2020 270 2020 40 {lab=tn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 520 0 0 {name=MU3[7:0] l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 520 0 1 {name=l46 lab=vss}
N 2320 520 2320 600 {lab=vbd}
N 2360 550 2360 660 {lab=vss}
N 2360 420 2360 490 {lab=u3}
C {lab_wire.sym} 2460 420 0 0 {name=l47 lab=u3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 300 0 0 {name=MSP3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 300 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 2140 300 0 0 {name=l49 lab=trim3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 200 0 0 {name=MI3p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 200 0 1 {name=l50 lab=vddl}
C {lab_pin.sym} 2360 170 0 1 {name=l51 lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 320 0 0 {name=MI3n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 320 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2360 350 0 1 {name=l53 lab=vss}
N 2320 200 2320 260 {lab=trim3}
N 2320 260 2320 320 {lab=trim3}
N 2260 260 2320 260 {lab=trim3}
C {lab_pin.sym} 2260 260 0 0 {name=l54 lab=trim3}
N 2360 230 2360 260 {lab=tb3}
N 2360 260 2360 290 {lab=tb3}
N 2360 260 2460 260 {lab=tb3}
N 2460 260 2460 300 {lab=tb3}
N 2460 300 2500 300 {lab=tb3}
C {lab_wire.sym} 2400 260 0 0 {name=l55 lab=tb3}
N 2180 330 2180 420 {lab=u3}
N 2180 420 2360 420 {lab=u3}
N 2180 270 2180 80 {lab=tp}
T {bit 3: 8 units} 2200 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 300 0 0 {name=MSN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 300 0 1 {name=l56 lab=vss}
N 2540 330 2540 420 {lab=u3}
N 2360 420 2540 420 {lab=u3}
N 2540 270 2540 40 {lab=tn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 520 0 0 {name=MU4[15:0] l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 520 0 1 {name=l57 lab=vss}
N 2840 520 2840 600 {lab=vbd}
N 2880 550 2880 660 {lab=vss}
N 2880 420 2880 490 {lab=u4}
C {lab_wire.sym} 2980 420 0 0 {name=l58 lab=u4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 300 0 0 {name=MSP4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 300 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2660 300 0 0 {name=l60 lab=trim4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 200 0 0 {name=MI4p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 200 0 1 {name=l61 lab=vddl}
C {lab_pin.sym} 2880 170 0 1 {name=l62 lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 320 0 0 {name=MI4n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 320 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2880 350 0 1 {name=l64 lab=vss}
N 2840 200 2840 260 {lab=trim4}
N 2840 260 2840 320 {lab=trim4}
N 2780 260 2840 260 {lab=trim4}
C {lab_pin.sym} 2780 260 0 0 {name=l65 lab=trim4}
N 2880 230 2880 260 {lab=tb4}
N 2880 260 2880 290 {lab=tb4}
N 2880 260 2980 260 {lab=tb4}
N 2980 260 2980 300 {lab=tb4}
N 2980 300 3020 300 {lab=tb4}
C {lab_wire.sym} 2920 260 0 0 {name=l66 lab=tb4}
N 2700 330 2700 420 {lab=u4}
N 2700 420 2880 420 {lab=u4}
N 2700 270 2700 80 {lab=tp}
T {bit 4: 16 units} 2720 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 300 0 0 {name=MSN4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 300 0 1 {name=l67 lab=vss}
N 3060 330 3060 420 {lab=u4}
N 2880 420 3060 420 {lab=u4}
N 3060 270 3060 40 {lab=tn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 520 0 0 {name=MU5[31:0] l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 520 0 1 {name=l68 lab=vss}
N 3360 520 3360 600 {lab=vbd}
N 3400 550 3400 660 {lab=vss}
N 3400 420 3400 490 {lab=u5}
C {lab_wire.sym} 3500 420 0 0 {name=l69 lab=u5}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 300 0 0 {name=MSP5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 300 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 3180 300 0 0 {name=l71 lab=trim5}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 200 0 0 {name=MI5p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 200 0 1 {name=l72 lab=vddl}
C {lab_pin.sym} 3400 170 0 1 {name=l73 lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 320 0 0 {name=MI5n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 320 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 3400 350 0 1 {name=l75 lab=vss}
N 3360 200 3360 260 {lab=trim5}
N 3360 260 3360 320 {lab=trim5}
N 3300 260 3360 260 {lab=trim5}
C {lab_pin.sym} 3300 260 0 0 {name=l76 lab=trim5}
N 3400 230 3400 260 {lab=tb5}
N 3400 260 3400 290 {lab=tb5}
N 3400 260 3500 260 {lab=tb5}
N 3500 260 3500 300 {lab=tb5}
N 3500 300 3540 300 {lab=tb5}
C {lab_wire.sym} 3440 260 0 0 {name=l77 lab=tb5}
N 3220 330 3220 420 {lab=u5}
N 3220 420 3400 420 {lab=u5}
N 3220 270 3220 80 {lab=tp}
T {bit 5: 32 units} 3240 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 300 0 0 {name=MSN5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 300 0 1 {name=l78 lab=vss}
N 3580 330 3580 420 {lab=u5}
N 3400 420 3580 420 {lab=u5}
N 3580 270 3580 40 {lab=tn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 520 0 0 {name=MU6 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 520 0 1 {name=l79 lab=vss}
N 3880 520 3880 600 {lab=vbd}
N 3920 550 3920 660 {lab=vss}
N 3920 420 3920 490 {lab=ud}
C {lab_wire.sym} 4020 420 0 0 {name=l80 lab=ud}
C {lab_pin.sym} 4060 300 0 0 {name=l81 lab=vddl}
T {fixed unit, always on tn} 3760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 300 0 0 {name=MSD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4100 300 0 1 {name=l82 lab=vss}
N 4100 330 4100 420 {lab=ud}
N 3920 420 4100 420 {lab=ud}
N 4100 270 4100 40 {lab=tn}
N 620 80 1140 80 {lab=tp}
N 1140 80 1660 80 {lab=tp}
N 1660 80 2180 80 {lab=tp}
N 2180 80 2700 80 {lab=tp}
N 2700 80 3220 80 {lab=tp}
N 3220 80 4560 80 {lab=tp}
N 980 40 1500 40 {lab=tn}
N 1500 40 2020 40 {lab=tn}
N 2020 40 2540 40 {lab=tn}
N 2540 40 3060 40 {lab=tn}
N 3060 40 3580 40 {lab=tn}
N 3580 40 4100 40 {lab=tn}
N 4100 40 4560 40 {lab=tn}
T {trimdac: 6-bit binary current-steering trim DAC at the comparator pair's drains} -360 -260 0 0 0.4 0.4 {}
T {trimK = 1 sinks 2^K I_u from tp, else from tn; higher code moves the trip toward positive inp - inn} -360 -210 0 0 0.25 0.25 {}
T {as, ad, ps, pd unset: the models compute junction areas from w and ng} -360 -180 0 0 0.25 0.25 {}
T {units MUk: w=1u l=16u as MD; 16 um2 keeps DNL above -1 LSB at slow} 1400 720 0 0 0.25 0.25 {}
T {switches MSP, MSN, MSD: w=1u l=0.5u, gate at vddl; small drains keep tp, tn light} 1400 750 0 0 0.25 0.25 {}
T {inverters: w=0.5u / 1u l=0.5u, hv PMOS twice as wide at vsg = vddl} 1400 780 0 0 0.25 0.25 {}
