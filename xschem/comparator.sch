v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=tp}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=tn}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=hyst_en}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=ibias}
C {opin.sym} -600 -120 0 0 {name=p8 lab=vbn}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vddl}
C {iopin.sym} -600 0 0 0 {name=p11 lab=vss}
T {comparator: PMOS-input hysteresis comparator with switchable cross-coupled fingers} -600 -580 0 0 0.3 0.3 {}
T {tn = M1 (inp) drain / M3 diode; tp = M2 (inn) drain / M4 diode. Sinking current from tp moves the trip to more positive inp - inn.} -600 -550 0 0 0.3 0.3 {}
T {hyst_en = 1: A = M10/M3 = (5+2)/6; hyst_en = 0: A_cal = 5/6 (no latch).} -600 -520 0 0 0.3 0.3 {}
T {as, ad, ps, pd left unset: the kit's models compute the junction areas from w and ng.} -600 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=vbn}
T {MB0: master diode, 1 uA from ibias; every block mirrors 1 uA per w=1u l=4u from vbn} 60 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R0 w=0.5u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=vbn}
T {R0: rppd, about 2 kohm, joins the ibias pin to the vbn line: the port list names both, and one xschem net has one name. Only gates hang on vbn, so no DC current flows and vbn = V(ibias); with the ~0.2 pF of mirror gates it is a 0.4 ns pole, far above any signal} 430 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNB1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l7 lab=pb}
C {lab_pin.sym} 820 30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vbn}
T {MNB1: 1 uA from vbn into the PMOS diode} 860 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l12 lab=pb}
C {lab_pin.sym} 1220 0 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pb}
T {MPB: PMOS diode, 1 uA; w=4u l=4u keeps vsd,sat near 0.25 V so the tail works at 2.7 V, CM 1.3 V} 1260 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPT1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l16 lab=tail}
C {lab_pin.sym} 1620 0 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=pb}
T {MPT1: tail unit 1 of 5, w=4u l=4u like MPB: 1 uA each, separate instances; tail 5 uA (4 uA gave 0.54 us at 4 mV, fast)} 1660 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPT2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l20 lab=tail}
C {lab_pin.sym} 2020 0 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=pb}
T {MPT2: tail unit 2 of 5, w=4u l=4u like MPB: 1 uA each, separate instances; tail 5 uA (4 uA gave 0.54 us at 4 mV, fast)} 2060 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPT3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=pb}
T {MPT3: tail unit 3 of 5, w=4u l=4u like MPB: 1 uA each, separate instances; tail 5 uA (4 uA gave 0.54 us at 4 mV, fast)} 60 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPT4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 420 230 0 1 {name=l28 lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=pb}
T {MPT4: tail unit 4 of 5, w=4u l=4u like MPB: 1 uA each, separate instances; tail 5 uA (4 uA gave 0.54 us at 4 mV, fast)} 460 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M1a l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 820 230 0 1 {name=l32 lab=tn}
C {lab_pin.sym} 820 200 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=inp}
T {M1a: input pair half, w=20u l=1u: moderate inversion at 1.25 uA (gm/Id near 19), gm/Id near 20; body at vdd lifts vsg for the 0.2 V common mode; area for 4.5 mV/sqrt(um2) mismatch} 860 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M1b l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1220 230 0 1 {name=l36 lab=tn}
C {lab_pin.sym} 1220 200 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=inp}
T {M1b: input pair half, w=20u l=1u: moderate inversion at 1.25 uA (gm/Id near 19), gm/Id near 20; body at vdd lifts vsg for the 0.2 V common mode; area for 4.5 mV/sqrt(um2) mismatch} 1260 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=M2a l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 1620 230 0 1 {name=l40 lab=tp}
C {lab_pin.sym} 1620 200 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=inn}
T {M2a: input pair half, w=20u l=1u: moderate inversion at 1.25 uA (gm/Id near 19), gm/Id near 20; body at vdd lifts vsg for the 0.2 V common mode; area for 4.5 mV/sqrt(um2) mismatch} 1660 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=M2b l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 2020 230 0 1 {name=l44 lab=tp}
C {lab_pin.sym} 2020 200 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=inn}
T {M2b: input pair half, w=20u l=1u: moderate inversion at 1.25 uA (gm/Id near 19), gm/Id near 20; body at vdd lifts vsg for the 0.2 V common mode; area for 4.5 mV/sqrt(um2) mismatch} 2060 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M3_0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l47 lab=tn}
C {lab_pin.sym} 20 430 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=tn}
T {M3_0: M3 diode finger 1/6 on tn, unit w=0.5u l=4u (2 um2): moderate inversion, gm/Id 10 at 0.15 uA; the unit area sets sigma(hyst) near 1.5 mV, and more area costs delay (tn already near 130 fF)} 60 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M4_0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l51 lab=tp}
C {lab_pin.sym} 420 430 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=tp}
T {M4_0: M4 diode finger 1/6 on tp, same unit as M3} 460 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M3_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l55 lab=tn}
C {lab_pin.sym} 820 430 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=tn}
T {M3_1: M3 diode finger 2/6 on tn, unit w=0.5u l=4u (2 um2): moderate inversion, gm/Id 10 at 0.15 uA; the unit area sets sigma(hyst) near 1.5 mV, and more area costs delay (tn already near 130 fF)} 860 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M4_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l59 lab=tp}
C {lab_pin.sym} 1220 430 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=tp}
T {M4_1: M4 diode finger 2/6 on tp, same unit as M3} 1260 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M3_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l63 lab=tn}
C {lab_pin.sym} 1620 430 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=tn}
T {M3_2: M3 diode finger 3/6 on tn, unit w=0.5u l=4u (2 um2): moderate inversion, gm/Id 10 at 0.15 uA; the unit area sets sigma(hyst) near 1.5 mV, and more area costs delay (tn already near 130 fF)} 1660 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=M4_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l67 lab=tp}
C {lab_pin.sym} 2020 430 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=tp}
T {M4_2: M4 diode finger 3/6 on tp, same unit as M3} 2060 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M3_3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l71 lab=tn}
C {lab_pin.sym} 20 630 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l73 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=tn}
T {M3_3: M3 diode finger 4/6 on tn, unit w=0.5u l=4u (2 um2): moderate inversion, gm/Id 10 at 0.15 uA; the unit area sets sigma(hyst) near 1.5 mV, and more area costs delay (tn already near 130 fF)} 60 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=M4_3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l75 lab=tp}
C {lab_pin.sym} 420 630 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=tp}
T {M4_3: M4 diode finger 4/6 on tp, same unit as M3} 460 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M3_4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l79 lab=tn}
C {lab_pin.sym} 820 630 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=tn}
T {M3_4: M3 diode finger 5/6 on tn, unit w=0.5u l=4u (2 um2): moderate inversion, gm/Id 10 at 0.15 uA; the unit area sets sigma(hyst) near 1.5 mV, and more area costs delay (tn already near 130 fF)} 860 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M4_4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l83 lab=tp}
C {lab_pin.sym} 1220 630 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=tp}
T {M4_4: M4 diode finger 5/6 on tp, same unit as M3} 1260 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=M3_5 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l87 lab=tn}
C {lab_pin.sym} 1620 630 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=tn}
T {M3_5: M3 diode finger 6/6 on tn, unit w=0.5u l=4u (2 um2): moderate inversion, gm/Id 10 at 0.15 uA; the unit area sets sigma(hyst) near 1.5 mV, and more area costs delay (tn already near 130 fF)} 1660 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=M4_5 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l91 lab=tp}
C {lab_pin.sym} 2020 630 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=tp}
T {M4_5: M4 diode finger 6/6 on tp, same unit as M3} 2060 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M10_0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l95 lab=tp}
C {lab_pin.sym} 20 830 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l97 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=tn}
T {M10_0: M10 cross finger 1, always on: A_cal = 5/6} 60 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=M20_0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l99 lab=tn}
C {lab_pin.sym} 420 830 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=tp}
T {M20_0: M20 cross finger 1, always on} 460 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=M10_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l103 lab=tp}
C {lab_pin.sym} 820 830 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=tn}
T {M10_1: M10 cross finger 2, always on: A_cal = 5/6} 860 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M20_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l107 lab=tn}
C {lab_pin.sym} 1220 830 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=tp}
T {M20_1: M20 cross finger 2, always on} 1260 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=M10_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l111 lab=tp}
C {lab_pin.sym} 1620 830 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l114 lab=tn}
T {M10_2: M10 cross finger 3, always on: A_cal = 5/6} 1660 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=M20_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l115 lab=tn}
C {lab_pin.sym} 2020 830 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=tp}
T {M20_2: M20 cross finger 3, always on} 2060 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M10_3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l119 lab=tp}
C {lab_pin.sym} 20 1030 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l121 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=tn}
T {M10_3: M10 cross finger 4, always on: A_cal = 5/6} 60 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=M20_3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l123 lab=tn}
C {lab_pin.sym} 420 1030 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l126 lab=tp}
T {M20_3: M20 cross finger 4, always on} 460 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=M10_4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l127 lab=tp}
C {lab_pin.sym} 820 1030 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=tn}
T {M10_4: M10 cross finger 5, always on: A_cal = 5/6} 860 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=M20_4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l131 lab=tn}
C {lab_pin.sym} 1220 1030 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=tp}
T {M20_4: M20 cross finger 5, always on} 1260 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=M10_h0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l135 lab=h10}
C {lab_pin.sym} 1620 1030 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l138 lab=tn}
T {M10_h0: M10 hysteresis finger 1: on with hyst_en, A = 7/6} 1660 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1000 0 0 {name=M20_h0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l139 lab=h20}
C {lab_pin.sym} 2020 1030 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 lab=tp}
T {M20_h0: M20 hysteresis finger 1} 2060 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M10_h1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l143 lab=h10}
C {lab_pin.sym} 20 1230 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l145 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=tn}
T {M10_h1: M10 hysteresis finger 2: on with hyst_en, A = 7/6} 60 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=M20_h1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l147 lab=h20}
C {lab_pin.sym} 420 1230 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l150 lab=tp}
T {M20_h1: M20 hysteresis finger 2} 460 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MS10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l151 lab=tp}
C {lab_pin.sym} 820 1230 0 1 {name=l152 lab=h10}
C {lab_pin.sym} 820 1200 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 780 1200 0 0 {name=l154 lab=hyst_hv}
T {MS10: hysteresis finger switch into tp, gate at vdd level: vgs near 1.8 V even at slow, so it is a low-drop switch} 860 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MS20 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l155 lab=tn}
C {lab_pin.sym} 1220 1230 0 1 {name=l156 lab=h20}
C {lab_pin.sym} 1220 1200 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l158 lab=hyst_hv}
T {MS20: hysteresis finger switch into tn} 1260 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=M5_0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l159 lab=out}
C {lab_pin.sym} 1620 1230 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l162 lab=tn}
T {M5_0: output sink finger 1: copies the tn load finger current (current-limited pull-down)} 1660 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=M6_0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l163 lab=pm}
C {lab_pin.sym} 2020 1230 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1980 1200 0 0 {name=l166 lab=tp}
T {M6_0: output finger 1 copying tp into the PMOS mirror} 2060 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=M5_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l167 lab=out}
C {lab_pin.sym} 20 1430 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l169 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=tn}
T {M5_1: output sink finger 2: copies the tn load finger current (current-limited pull-down)} 60 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=M6_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l171 lab=pm}
C {lab_pin.sym} 420 1430 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 380 1400 0 0 {name=l174 lab=tp}
T {M6_1: output finger 2 copying tp into the PMOS mirror} 460 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1400 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 820 1430 0 1 {name=l176 lab=pm}
C {lab_pin.sym} 820 1400 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=l178 lab=pm}
T {M7: PMOS diode of the output mirror, long for matching} 860 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1220 1430 0 1 {name=l180 lab=out}
C {lab_pin.sym} 1220 1400 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l182 lab=pm}
T {M8: output pull-up, copies M7: out high when tp current > tn current, i.e. inp > inn} 1260 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1400 0 0 {name=MLI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l183 lab=hbl}
C {lab_pin.sym} 1620 1430 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=l186 lab=hyst_en}
T {MLI1: complement of hyst_en on vddl} 1660 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1400 0 0 {name=MLI2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l187 lab=vddl}
C {lab_pin.sym} 2020 1430 0 1 {name=l188 lab=hbl}
C {lab_pin.sym} 2020 1400 0 1 {name=l189 lab=vddl}
C {lab_pin.sym} 1980 1400 0 0 {name=l190 lab=hyst_en}
T {MLI2: complement of hyst_en on vddl} 2060 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MLN1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l191 lab=hyst_hvb}
C {lab_pin.sym} 20 1630 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l193 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=hyst_en}
T {MLN1: shifter pull-down: wide, it must beat the weak PMOS at vgs 1.08 V, ss, -40 C} 60 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1600 0 0 {name=MLN2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l195 lab=hyst_hv}
C {lab_pin.sym} 420 1630 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 420 1600 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 380 1600 0 0 {name=l198 lab=hbl}
T {MLN2: shifter pull-down, complement side} 460 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1600 0 0 {name=MLP1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 820 1630 0 1 {name=l200 lab=hyst_hvb}
C {lab_pin.sym} 820 1600 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 780 1600 0 0 {name=l202 lab=hyst_hv}
T {MLP1: cross-coupled PMOS, weak (long) so the NMOS wins; no static current once switched} 860 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1600 0 0 {name=MLP2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1220 1630 0 1 {name=l204 lab=hyst_hv}
C {lab_pin.sym} 1220 1600 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l206 lab=hyst_hvb}
T {MLP2: cross-coupled PMOS, weak} 1260 1540 0 0 0.15 0.15 {}
C {capa.sym} 1600 1600 0 0 {name=CW_tn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1570 0 1 {name=l207 lab=tn}
C {lab_pin.sym} 1600 1630 0 1 {name=l208 lab=vss}
T {CW_tn: estimated wire load on tn, not a device} 1630 1540 0 0 0.15 0.15 {}
C {capa.sym} 2000 1600 0 0 {name=CW_tp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 1570 0 1 {name=l209 lab=tp}
C {lab_pin.sym} 2000 1630 0 1 {name=l210 lab=vss}
T {CW_tp: estimated wire load on tp, not a device} 2030 1540 0 0 0.15 0.15 {}
C {capa.sym} 0 1800 0 0 {name=CW_out m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1770 0 1 {name=l211 lab=out}
C {lab_pin.sym} 0 1830 0 1 {name=l212 lab=vss}
T {CW_out: estimated wire load on out, not a device} 30 1740 0 0 0.15 0.15 {}
C {capa.sym} 400 1800 0 0 {name=CW_tail m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1770 0 1 {name=l213 lab=tail}
C {lab_pin.sym} 400 1830 0 1 {name=l214 lab=vss}
T {CW_tail: estimated wire load on tail, not a device} 430 1740 0 0 0.15 0.15 {}
C {capa.sym} 800 1800 0 0 {name=CW_pm m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1770 0 1 {name=l215 lab=pm}
C {lab_pin.sym} 800 1830 0 1 {name=l216 lab=vss}
T {CW_pm: estimated wire load on pm, not a device} 830 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1800 0 0 {name=MPT5 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 820 1830 0 1 {name=l218 lab=tail}
C {lab_pin.sym} 820 1800 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l220 lab=pb}
T {MPT5: tail unit 5 of 5, w=4u l=4u like MPB: 1 uA; the fifth unit buys the gm for 0.5 us at 4 mV at fast} 860 1740 0 0 0.15 0.15 {}
