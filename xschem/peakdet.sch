v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=in}
C {opin.sym} -600 -160 0 0 {name=p2 lab=pk}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=vbn}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=vss}
T {peakdet: AC-coupled NMOS peak detector with a replica-biased gate} -600 -350 0 0 0.3 0.3 {}
T {Cc couples the carrier onto g; Rb holds the DC of g at the replica diode voltage; MDET follows the carrier peaks onto CH, MS discharges it.} -600 -320 0 0 0.2 0.2 {}
T {Supply: 0.03 + 0.12 uA replica feed + 0.77 uA sink, under 1 uA. The carrier comes through Rs 1 kohm and 0.5 pF of pad, 0 V DC.} -600 -295 0 0 0.2 0.2 {}
T {as, ad, ps, pd left unset: the kit models compute the junction areas from w and ng.} -600 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=58u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MN1: replica branch sink from vbn: W/L 1/116 against the master 1/4, about 0.03 uA} 40 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=p1}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=p1}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {MP1: PMOS diode of the replica feed at 0.03 uA; l=4u keeps the p1 gate load near 50 fF so p1 settles in 1 us at power-up} 540 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l10 lab=rep}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=p1}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
T {MP2: 4x MP1: 0.12 uA into the replica diode; the replica gm (3.5 uS) sets the bias node settling (Crep + Cc)/gm near 0.45 us} 1040 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MR l=6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=rep}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=rep}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {MR: replica diode: its density (0.12 uA in 1.2u/6u) against Mdet in weak inversion sets pk about 0.1 V above the carrier peak, so env stays in 0.2 .. vdd - 1.4 V} 1540 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CREP model=cap_cmim w=23.1u l=23.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l17 lab=rep}
C {lab_pin.sym} 2000 30 0 1 {name=l18 lab=vss}
T {CREP: 0.8 pF: 20 kohm at 10 MHz against Rb 1 Mohm, so the carrier on rep stays near 23 mV at 1.2 V peak and the replica hardly rectifies it (about 4 mV)} 2040 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 220 0 0 {name=RB w=0.5u l=338.1u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 1 {name=l19 lab=rep}
C {lab_pin.sym} 0 250 0 1 {name=l20 lab=g}
T {RB: 1 Mohm: Rb Cc 0.8 us typical, 1.3 us at slow (rhigh wcs, -40 C, cap wcs) <= 2 us; corner at 200 kHz, far under the carrier} 40 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 220 0 0 {name=CC model=cap_cmim w=23.1u l=23.1u m=1 spiceprefix=X}
C {lab_pin.sym} 500 190 0 1 {name=l21 lab=g}
C {lab_pin.sym} 500 250 0 1 {name=l22 lab=in}
T {CC: 0.8 pF coupling cap, bottom plate (MINUS) on the driven input; about 16 times the gate-node load, divider near 0.94} 540 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 220 0 0 {name=MDET l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 980 220 0 0 {name=l24 lab=g}
C {lab_pin.sym} 1020 250 0 1 {name=l25 lab=pk}
C {lab_pin.sym} 1020 220 0 1 {name=l26 lab=pk}
T {MDET: detector follower in its own isolated p-well, body on source: no body effect (gain near 0.9); 10u/0.45u stays near weak inversion at the peak current and keeps the gate-to-pk feedthrough small} 1040 150 0 0 0.15 0.15 {}
C {sg13g2_pr/isolbox.sym} 1500 220 0 0 {name=ISO model=isolbox l=6u w=14u spiceprefix=X}
C {lab_pin.sym} 1500 160 0 1 {name=l27 lab=pk}
C {lab_pin.sym} 1500 220 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1500 280 0 1 {name=l29 lab=vss}
T {ISO: isolation box around MDET: p-well at pk, n-well and buried layer at vdd} 1540 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 220 0 0 {name=MS l=4u w=0.77u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 1 {name=l30 lab=pk}
C {lab_pin.sym} 1980 220 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 2020 250 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 2020 220 0 1 {name=l33 lab=vss}
T {MS: sink 0.77 uA from vbn (W/L 0.77/4 against 1/4; 0.8 uA at pk near 1.2 V): fall slew 0.77 uA / (Ch + C1 + parasitics, 3.3 pF) > 0.2 V/us at slow; with the replica feed the block draws 0.94-0.97 uA} 2040 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MK l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l35 lab=ks}
C {lab_pin.sym} 20 470 0 1 {name=l36 lab=rep}
C {lab_pin.sym} 20 440 0 1 {name=l37 lab=vss}
T {MK: start-up kick: while ks is high after the vdd ramp it sources about 1 uA into rep (MR clamps any excess), so Cc and Crep charge in 2-3 us, not the 10 us of the 0.12 uA feed; g lands near its final value; off (ks near 0) in operation} 40 370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 440 0 0 {name=CKS model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 500 410 0 1 {name=l38 lab=ks}
C {lab_pin.sym} 500 470 0 1 {name=l39 lab=vdd}
T {CKS: 1 pF: couples the vdd ramp onto ks} 540 370 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 440 0 0 {name=RKS w=0.5u l=1014.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 410 0 1 {name=l40 lab=ks}
C {lab_pin.sym} 1000 470 0 1 {name=l41 lab=vss}
T {RKS: 3 Mohm: ks decays with 3 us (4.8 us at slow); the kick ends when ks falls under rep + Vth, near 1.6 V, about 2 us after the ramp; no DC current} 1040 370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 440 0 0 {name=CH model=cap_cmim w=32.7u l=32.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 410 0 1 {name=l42 lab=pk}
C {lab_pin.sym} 1500 470 0 1 {name=l43 lab=vss}
T {CH: hold cap 1.6 pF: with the lpf C1 (1.25 pF) and the R2 line the sink slews 0.23 V/us at typical; sag and gate feedthrough near 45 mV p-p at pk} 1540 370 0 0 0.15 0.15 {}
C {capa.sym} 2000 440 0 0 {name=CW_g m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2000 410 0 1 {name=l44 lab=g}
C {lab_pin.sym} 2000 470 0 1 {name=l45 lab=vss}
T {CW_g: estimated wire load on g, not a device} 2040 370 0 0 0.15 0.15 {}
C {capa.sym} 0 660 0 0 {name=CW_rep m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 630 0 1 {name=l46 lab=rep}
C {lab_pin.sym} 0 690 0 1 {name=l47 lab=vss}
T {CW_rep: estimated wire load on rep, not a device} 40 590 0 0 0.15 0.15 {}
C {capa.sym} 500 660 0 0 {name=CW_p1 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 500 630 0 1 {name=l48 lab=p1}
C {lab_pin.sym} 500 690 0 1 {name=l49 lab=vss}
T {CW_p1: estimated wire load on p1, not a device} 540 590 0 0 0.15 0.15 {}
C {capa.sym} 1000 660 0 0 {name=CW_ks m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1000 630 0 1 {name=l50 lab=ks}
C {lab_pin.sym} 1000 690 0 1 {name=l51 lab=vss}
T {CW_ks: estimated wire load on ks, not a device} 1040 590 0 0 0.15 0.15 {}
C {capa.sym} 1500 660 0 0 {name=CW_pk m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1500 630 0 1 {name=l52 lab=pk}
C {lab_pin.sym} 1500 690 0 1 {name=l53 lab=vss}
T {CW_pk: estimated wire load on pk, not a device} 1540 590 0 0 0.15 0.15 {}
