v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 200 0 0 {name=p1 lab=in}
C {opin.sym} 900 280 0 0 {name=p2 lab=pk}
C {ipin.sym} -520 100 0 0 {name=p3 lab=vbn}
C {iopin.sym} -520 -450 0 1 {name=p4 lab=vdd}
C {iopin.sym} -520 400 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -300 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} -380 -100 0 0 {name=l1 lab=p1}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 100 0 0 {name=MN1 l=58u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} -180 -100 0 0 {name=l3 lab=rep}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 100 0 0 {name=MR l=6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 100 0 0 {name=CREP model=cap_cmim w=23.1u l=23.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 1 {name=MK l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -50 -300 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 -370 2 0 {name=CKS model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 150 -200 0 0 {name=RKS w=0.5u l=1014.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 100 -300 0 0 {name=l5 lab=ks}
C {lab_pin.sym} 150 -150 0 1 {name=l6 lab=vss}
C {sg13g2_pr/rhigh.sym} 150 0 3 0 {name=RB w=0.5u l=169u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 200 1 0 {name=CC model=cap_cmim w=23.1u l=23.1u m=1 spiceprefix=X}
C {lab_wire.sym} 300 100 0 0 {name=l8 lab=g}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 200 0 0 {name=MDET l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/isolbox.sym} 700 60 0 0 {name=ISO model=isolbox l=23.1u w=16.78u spiceprefix=X}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=pk}
C {lab_pin.sym} 700 60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 700 120 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 330 0 0 {name=MS l=4u w=0.95u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 330 0 0 {name=l13 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 660 330 0 0 {name=CH0 model=cap_cmim w=23.12u l=23.12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 330 0 0 {name=CH1 model=cap_cmim w=23.12u l=23.12u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 80 0 0 {name=MC l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 80 0 1 {name=l14 lab=pk}
C {lab_wire.sym} 380 140 0 0 {name=l15 lab=dd}
C {lab_pin.sym} 330 30 3 0 {name=l16 lab=vc}
C {lab_pin.sym} -20 -370 3 0 {name=l17 lab=p1}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -300 0 0 {name=MP3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -300 0 0 {name=l18 lab=p1}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -170 0 0 {name=MD1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -170 0 1 {name=l19 lab=pk}
C {lab_wire.sym} 560 -240 0 0 {name=l20 lab=vc}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -60 0 0 {name=MD2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -60 0 1 {name=l21 lab=pk}
C {lab_wire.sym} 560 -125 0 0 {name=l22 lab=m}
N -520 -450 -380 -450 {}
N -380 -450 -180 -450 {}
N -180 -450 -20 -450 {}
N -20 -450 150 -450 {}
N 150 -450 380 -450 {}
N 380 -450 400 -450 {}
N -520 400 -380 400 {}
N -380 400 -180 400 {}
N -180 400 -100 400 {}
N -100 400 -40 400 {}
N -40 400 560 400 {}
N 560 400 660 400 {}
N 660 400 740 400 {}
N 740 400 800 400 {}
N -380 -330 -380 -300 {}
N -380 -450 -380 -330 {}
N -440 -300 -420 -300 {}
N -440 -300 -440 -230 {}
N -440 -230 -380 -230 {}
N -380 -270 -380 -230 {}
N -380 -230 -380 -200 {}
N -380 -200 -380 -170 {}
N -380 -170 -380 -100 {}
N -380 -100 -380 70 {}
N -180 -330 -180 -300 {}
N -180 -450 -180 -330 {}
N -380 -200 -260 -200 {}
N -260 -300 -260 -200 {}
N -260 -300 -220 -300 {}
N -380 100 -380 130 {}
N -380 130 -380 400 {}
N -520 100 -420 100 {}
N -180 -270 -180 -200 {}
N -180 -200 -180 -100 {}
N -180 -100 -180 0 {}
N -180 0 -180 40 {}
N -180 40 -180 70 {}
N -180 100 -180 130 {}
N -180 130 -180 400 {}
N -240 100 -220 100 {}
N -240 40 -240 100 {}
N -240 40 -180 40 {}
N -100 0 -100 70 {}
N -100 130 -100 400 {}
N -20 -270 -20 -200 {}
N -180 -200 -20 -200 {}
N -50 -300 -20 -300 {}
N 150 -450 150 -400 {}
N 150 -340 150 -300 {}
N 150 -300 150 -260 {}
N 150 -260 150 -230 {}
N 20 -300 100 -300 {}
N 100 -300 150 -300 {}
N 150 -170 150 -150 {}
N -180 0 -100 0 {}
N -100 0 -40 0 {}
N -40 0 120 0 {}
N 0 200 170 200 {}
N 180 0 300 0 {}
N 300 0 300 100 {}
N 300 100 300 200 {}
N 230 200 300 200 {}
N 300 200 340 200 {}
N 380 200 380 230 {}
N 380 230 380 280 {}
N 380 280 560 280 {}
N 560 280 660 280 {}
N 660 280 740 280 {}
N 740 280 900 280 {}
N 560 280 560 300 {}
N 560 330 560 360 {}
N 560 360 560 400 {}
N 500 330 520 330 {}
N 660 280 660 300 {}
N 660 360 660 400 {}
N 740 280 740 300 {}
N 740 360 740 400 {}
N 380 -450 380 50 {}
N 380 110 380 140 {}
N 380 140 380 170 {}
N 380 80 420 80 {}
N 340 80 330 80 {}
N 330 80 330 30 {}
N -20 -370 -20 -330 {}
N 400 -450 560 -450 {}
N 560 -450 560 -330 {}
N 560 -330 560 -300 {}
N 500 -300 520 -300 {}
N 560 -270 560 -240 {}
N 560 -240 560 -220 {}
N 560 -220 560 -200 {}
N 500 -170 520 -170 {}
N 500 -220 500 -170 {}
N 500 -220 560 -220 {}
N 560 -170 600 -170 {}
N 560 -140 560 -125 {}
N 560 -125 560 -110 {}
N 560 -110 560 -90 {}
N 500 -60 520 -60 {}
N 500 -110 500 -60 {}
N 500 -110 560 -110 {}
N 560 -60 600 -60 {}
N 560 -30 560 280 {}
T {peakdet: AC-coupled NMOS peak detector with a replica-biased gate and a drain cascode} -520 -640 0 0 0.25 0.25 {}
T {supply: 0.03 uA + 0.12 uA replica feed + 0.03 uA cascode bias + 0.8 uA sink; MOS as, ad, ps, pd unset (models compute them from w, ng)} -520 -600 0 0 0.18 0.18 {}
T {no terminal pair above 3.6 V at 1.2 V peak: MDET's drain on dd, a diode above pk} -520 -575 0 0 0.18 0.18 {}
T {MN1 1/116 of the 1/4 master: 0.03 uA} -520 -400 0 0 0.15 0.15 {}
T {MP1:MP2 1:4, l=4u: p1 settles in 1 us} -520 -380 0 0 0.15 0.15 {}
T {MR: pk about 0.1 V above} -300 160 0 0 0.15 0.15 {}
T {the carrier peak} -300 180 0 0 0.15 0.15 {}
T {CREP 0.8 pF: carrier on rep about 45 mV} -130 180 0 0 0.15 0.15 {}
T {at 1.2 V peak, little rectified} -130 200 0 0 0.15 0.15 {}
T {kick: MK pulls p1, so MP2 feeds rep for 2 us after the vdd ramp;} 40 -440 0 0 0.15 0.15 {}
T {drain on p1, not vdd: V_gd = -p1, 0.5 V inside the limit} 40 -420 0 0 0.15 0.15 {}
T {RKS 3 Mohm x CKS 1 pF; MPK 3 nA holds ks near 9 mV,} 40 -400 0 0 0.15 0.15 {}
T {above its carrier ripple, so CKS stays within vdd} 40 -380 0 0 0.15 0.15 {}
T {RB 0.5 Mohm rhigh: g settles with Rb Cc (0.7 us at slow),} 90 -70 0 0 0.15 0.15 {}
T {so env - mean has settled by the first SAR decision} 90 -50 0 0 0.15 0.15 {}
T {CC 0.8 pF, bottom plate on in:} 40 240 0 0 0.15 0.15 {}
T {divider 0.94 against the gate node} 40 260 0 0 0.15 0.15 {}
T {MDET 10u/0.45u in its own p-well (ISO),} 400 170 0 0 0.15 0.15 {}
T {body on pk: no body effect, gain near 0.85} 400 190 0 0 0.15 0.15 {}
T {MC as MDET, same well: dd = vc - V_gs,} 400 100 0 0 0.15 0.15 {}
T {0.45-0.65 V above pk while MDET conducts} 400 120 0 0 0.15 0.15 {}
T {MP3 = MP1: 0.03 uA} 600 -320 0 0 0.15 0.15 {}
T {MD1, MD2 0.5u/4u diodes in MDET's well:} 610 -200 0 0 0.15 0.15 {}
T {vc = pk + 2 V_gs, so dd tracks the envelope} 610 -180 0 0 0.15 0.15 {}
T {and V_gd of MDET stays near -2.4 V at 1.2 V peak} 610 -160 0 0 0.15 0.15 {}
T {ISO 23.1u x 16.78u: the nwell ring round MDET, MC, MD1, MD2 (nBuLay 0.4 inside)} 720 20 0 0 0.15 0.15 {}
T {MS 0.95 uA from vbn: fall slew > 0.2 V/us with CH + C1 and their wiring,} 420 420 0 0 0.15 0.15 {}
T {0.03 uA of it offsets the cascode bias} 420 440 0 0 0.15 0.15 {}
T {CH0 + CH1 1.6 pF: the sag of pk against the slew;} 420 460 0 0 0.15 0.15 {}
T {two plates, the kit's cmim stops at 30 um} 420 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MPK l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -300 0 0 {name=l30 lab=p1}
C {lab_pin.sym} 320 -350 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 340 -300 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 320 -240 0 1 {name=l33 lab=ks}
N 260 -300 280 -300 {}
N 320 -350 320 -330 {}
N 320 -300 340 -300 {}
N 320 -270 320 -240 {}
T {MPK 0.5/20: a tenth of MP1's 34 nA} 200 -220 0 0 0.15 0.15 {}
