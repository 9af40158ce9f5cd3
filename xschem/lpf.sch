v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -280 0 0 {name=p1 lab=pk}
C {opin.sym} -600 -240 0 0 {name=p2 lab=env}
C {opin.sym} -600 -200 0 0 {name=p3 lab=mean}
C {ipin.sym} -600 -160 0 0 {name=p4 lab=tie}
C {iopin.sym} -600 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p6 lab=vddl}
C {iopin.sym} -600 -40 0 0 {name=p7 lab=vss}
T {lpf: envelope filter R1-C1 (two sections) -> env, mean filter R2-C2 -> mean, tie switch with its level shifter} -600 -430 0 0 0.3 0.3 {}
T {env = pk through R1A-C1A-R1B-C1B (two poles, 0.24 us to 63%) so the 10 MHz sag of pk (about 40 mV p-p) leaves near 1.5 mV on env; mean = n1 through R2-C2 (17.5 us).} -600 -400 0 0 0.2 0.2 {}
T {tie = 1 (vddl logic) lifts tie_hv to vdd and MT ties mean to n1: env = n1 = mean at DC, settling through R1A alone (R2 parasitics make C2 large).} -600 -375 0 0 0.2 0.2 {}
T {All resistors rppd (corner spread 0.9-1.1 x), bodies on vss. as, ad, ps, pd left unset: the kit models compute the junction areas from w and ng.} -600 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1A w=0.5u l=223.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=pk}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=n1}
T {R1A: R1 first section, 115 kohm: sets the tie settling R1A (C1 + C2 + R2 parasitics), about 0.6 us typical} 40 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1A model=cap_cmim w=24.1u l=24.1u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 500 30 0 1 {name=l4 lab=vss}
T {C1A: C1 first section, 0.87 pF (n1 carries 0.96 pF with the resistor ends): the first pole (with R1A, 110 ns) against the 10 MHz sag of pk; most of C1 sits here, the best split for a given Elmore delay} 540 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1B w=0.5u l=700.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 1000 30 0 1 {name=l6 lab=env}
T {R1B: R1 second section, 360 kohm: second pole with env (75 ns); R1A + R1B = 475 kohm is the env output resistance} 1040 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C1B model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l7 lab=env}
C {lab_pin.sym} 1500 30 0 1 {name=l8 lab=vss}
T {C1B: C1 second section, 0.12 pF: with the comparator gate (50 fF), wire and R1B parasitics env carries 0.2 pF; tau1 (63% of a step) 0.24 us} 1540 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2_0 w=0.5u l=972.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 2000 30 0 1 {name=l10 lab=m1}
T {R2_0: R2 segment 1 of 10, 500 kohm each (5 Mohm): split so its 0.9 pF of substrate parasitic lies along the line as drawn} 2040 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R2_1 w=0.5u l=972.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 1 {name=l11 lab=m1}
C {lab_pin.sym} 0 250 0 1 {name=l12 lab=m2}
T {R2_1: R2 segment 2 of 10, 500 kohm each (5 Mohm): split so its 0.9 pF of substrate parasitic lies along the line as drawn} 40 150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 220 0 0 {name=R2_2 w=0.5u l=972.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 190 0 1 {name=l13 lab=m2}
C {lab_pin.sym} 500 250 0 1 {name=l14 lab=m3}
T {R2_2: R2 segment 3 of 10, 500 kohm each (5 Mohm): split so its 0.9 pF of substrate parasitic lies along the line as drawn} 540 150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 220 0 0 {name=R2_3 w=0.5u l=972.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 190 0 1 {name=l15 lab=m3}
C {lab_pin.sym} 1000 250 0 1 {name=l16 lab=m4}
T {R2_3: R2 segment 4 of 10, 500 kohm each (5 Mohm): split so its 0.9 pF of substrate parasitic lies along the line as drawn} 1040 150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 220 0 0 {name=R2_4 w=0.5u l=972.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 190 0 1 {name=l17 lab=m4}
C {lab_pin.sym} 1500 250 0 1 {name=l18 lab=m5}
T {R2_4: R2 segment 5 of 10, 500 kohm each (5 Mohm): split so its 0.9 pF of substrate parasitic lies along the line as drawn} 1540 150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 220 0 0 {name=R2_5 w=0.5u l=972.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 190 0 1 {name=l19 lab=m5}
C {lab_pin.sym} 2000 250 0 1 {name=l20 lab=m6}
T {R2_5: R2 segment 6 of 10, 500 kohm each (5 Mohm): split so its 0.9 pF of substrate parasitic lies along the line as drawn} 2040 150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R2_6 w=0.5u l=972.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 410 0 1 {name=l21 lab=m6}
C {lab_pin.sym} 0 470 0 1 {name=l22 lab=m7}
T {R2_6: R2 segment 7 of 10, 500 kohm each (5 Mohm): split so its 0.9 pF of substrate parasitic lies along the line as drawn} 40 370 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 440 0 0 {name=R2_7 w=0.5u l=972.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 410 0 1 {name=l23 lab=m7}
C {lab_pin.sym} 500 470 0 1 {name=l24 lab=m8}
T {R2_7: R2 segment 8 of 10, 500 kohm each (5 Mohm): split so its 0.9 pF of substrate parasitic lies along the line as drawn} 540 370 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 440 0 0 {name=R2_8 w=0.5u l=972.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 410 0 1 {name=l25 lab=m8}
C {lab_pin.sym} 1000 470 0 1 {name=l26 lab=m9}
T {R2_8: R2 segment 9 of 10, 500 kohm each (5 Mohm): split so its 0.9 pF of substrate parasitic lies along the line as drawn} 1040 370 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 440 0 0 {name=R2_9 w=0.5u l=972.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 410 0 1 {name=l27 lab=m9}
C {lab_pin.sym} 1500 470 0 1 {name=l28 lab=mean}
T {R2_9: R2 segment 10 of 10, 500 kohm each (5 Mohm): split so its 0.9 pF of substrate parasitic lies along the line as drawn} 1540 370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 440 0 0 {name=C2 model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 410 0 1 {name=l29 lab=mean}
C {lab_pin.sym} 2000 470 0 1 {name=l30 lab=vss}
T {C2: C2 3.0 pF: R2 (C2 + half the R2 parasitic) = 17.5 us; 5 Mohm and 3 pF is near the least area (resistor and cap) for tau2} 2040 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MT l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l31 lab=n1}
C {lab_pin.sym} -20 660 0 0 {name=l32 lab=tie_hv}
C {lab_pin.sym} 20 690 0 1 {name=l33 lab=mean}
C {lab_pin.sym} 20 660 0 1 {name=l34 lab=vss}
T {MT: tie switch from the first filter node to mean: at vdd gate about 10 kohm, small against R1A; small channel charge (about 2 fC) at release} 40 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 660 0 0 {name=MLI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l35 lab=tie_b}
C {lab_pin.sym} 480 660 0 0 {name=l36 lab=tie}
C {lab_pin.sym} 520 690 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 520 660 0 1 {name=l38 lab=vss}
T {MLI1: complement of tie on vddl, pull-down} 540 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 660 0 0 {name=MLI2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l39 lab=vddl}
C {lab_pin.sym} 1020 690 0 1 {name=l40 lab=tie_b}
C {lab_pin.sym} 980 660 0 0 {name=l41 lab=tie}
C {lab_pin.sym} 1020 660 0 1 {name=l42 lab=vddl}
T {MLI2: complement of tie on vddl, pull-up (2x width for the weaker PMOS)} 1040 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 660 0 0 {name=MLN1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l43 lab=tie_x}
C {lab_pin.sym} 1480 660 0 0 {name=l44 lab=tie}
C {lab_pin.sym} 1520 690 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1520 660 0 1 {name=l46 lab=vss}
T {MLN1: shifter pull-down: wide, it must beat MLP1 at vgs 1.08 V, ss, -40 C, vdd 3.6 V} 1540 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 660 0 0 {name=MLN2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l47 lab=tie_hv}
C {lab_pin.sym} 1980 660 0 0 {name=l48 lab=tie_b}
C {lab_pin.sym} 2020 690 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2020 660 0 1 {name=l50 lab=vss}
T {MLN2: shifter pull-down, complement side} 2040 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MLP1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 910 0 1 {name=l52 lab=tie_x}
C {lab_pin.sym} -20 880 0 0 {name=l53 lab=tie_hv}
C {lab_pin.sym} 20 880 0 1 {name=l54 lab=vdd}
T {MLP1: cross-coupled PMOS, weak (long) so the NMOS wins; no static current once switched} 40 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 880 0 0 {name=MLP2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 850 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 520 910 0 1 {name=l56 lab=tie_hv}
C {lab_pin.sym} 480 880 0 0 {name=l57 lab=tie_x}
C {lab_pin.sym} 520 880 0 1 {name=l58 lab=vdd}
T {MLP2: cross-coupled PMOS, weak; tie_hv = vdd when tie = 1} 540 810 0 0 0.15 0.15 {}
C {capa.sym} 1000 880 0 0 {name=CW_n1 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1000 850 0 1 {name=l59 lab=n1}
C {lab_pin.sym} 1000 910 0 1 {name=l60 lab=vss}
T {CW_n1: estimated wire load on n1, not a device} 1040 810 0 0 0.15 0.15 {}
C {capa.sym} 1500 880 0 0 {name=CW_env m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1500 850 0 1 {name=l61 lab=env}
C {lab_pin.sym} 1500 910 0 1 {name=l62 lab=vss}
T {CW_env: estimated wire load on env, not a device} 1540 810 0 0 0.15 0.15 {}
C {capa.sym} 2000 880 0 0 {name=CW_mean m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2000 850 0 1 {name=l63 lab=mean}
C {lab_pin.sym} 2000 910 0 1 {name=l64 lab=vss}
T {CW_mean: estimated wire load on mean, not a device} 2040 810 0 0 0.15 0.15 {}
C {capa.sym} 0 1100 0 0 {name=CW_hv m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 1070 0 1 {name=l65 lab=tie_hv}
C {lab_pin.sym} 0 1130 0 1 {name=l66 lab=vss}
T {CW_hv: estimated wire load on tie_hv, not a device} 40 1030 0 0 0.15 0.15 {}
C {capa.sym} 500 1100 0 0 {name=CW_x m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 500 1070 0 1 {name=l67 lab=tie_x}
C {lab_pin.sym} 500 1130 0 1 {name=l68 lab=vss}
T {CW_x: estimated wire load on tie_x, not a device} 540 1030 0 0 0.15 0.15 {}
C {capa.sym} 1000 1100 0 0 {name=CW_b m=1 value=1f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1000 1070 0 1 {name=l69 lab=tie_b}
C {lab_pin.sym} 1000 1130 0 1 {name=l70 lab=vss}
T {CW_b: estimated wire load on tie_b, not a device} 1040 1030 0 0 0.15 0.15 {}
