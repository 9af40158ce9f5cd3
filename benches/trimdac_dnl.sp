trimdac_dnl: trim DAC output current over its 64 codes, DNL in LSB

* supplies
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}

* bias: a copy of the comparator's master diode and its resistor, fed by 1 uA
vsupb vbs 0 {vdd}
ib vbs ibias 1u
xmb ibias vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
xrb ibias vbn 0 rppd w=0.5u l=4u m=1 b=0

* pair-drain voltage: a replica of one side at the trip in calibration mode; half the 5 uA tail
* less the DAC's half-scale 0.45 uA through the cascode (as MC1, gate at vss) into 13 diodes as
* M3 (7) and M10 (6) (w=0.5u l=4.5u); the DAC sinks at the cascode's source
vrep vdd vrs 0
irep vrs vc 2.05u
xcr vl 0 vc vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xl0 vl vl 0 0 sg13_hv_nmos w=0.5u l=4.5u ng=1 m=1
xl1 vl vl 0 0 sg13_hv_nmos w=0.5u l=4.5u ng=1 m=1
xl2 vl vl 0 0 sg13_hv_nmos w=0.5u l=4.5u ng=1 m=1
xl3 vl vl 0 0 sg13_hv_nmos w=0.5u l=4.5u ng=1 m=1
xl4 vl vl 0 0 sg13_hv_nmos w=0.5u l=4.5u ng=1 m=1
xl5 vl vl 0 0 sg13_hv_nmos w=0.5u l=4.5u ng=1 m=1
xl6 vl vl 0 0 sg13_hv_nmos w=0.5u l=4.5u ng=1 m=1
xl7 vl vl 0 0 sg13_hv_nmos w=0.5u l=4.5u ng=1 m=1
xl8 vl vl 0 0 sg13_hv_nmos w=0.5u l=4.5u ng=1 m=1
xl9 vl vl 0 0 sg13_hv_nmos w=0.5u l=4.5u ng=1 m=1
xl10 vl vl 0 0 sg13_hv_nmos w=0.5u l=4.5u ng=1 m=1
xl11 vl vl 0 0 sg13_hv_nmos w=0.5u l=4.5u ng=1 m=1
xl12 vl vl 0 0 sg13_hv_nmos w=0.5u l=4.5u ng=1 m=1

* tp and tn held at that voltage; the sense sources read the DAC's currents
etp tps 0 vc 0 1
vtps tps tp 0
etn tns 0 vc 0 1
vtns tns tn 0

* code 0..63 on vcode, its bits at vddl level
vcode code 0 0
bt0 t0 0 V = {vddl} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt1 t1 0 V = {vddl} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 t2 0 V = {vddl} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 t3 0 V = {vddl} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 t4 0 V = {vddl} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 t5 0 V = {vddl} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

xdac tp tn t0 t1 t2 t3 t4 t5 vbn vdd vddl 0 trimdac

* the master diode's operating point diverges in some seeds without it (as in the trim bench)
.nodeset v(ibias)=0.85 v(vbn)=0.85 v(vl)=0.75 v(vc)=1.3
.option method=gear reltol=1e-5 abstol=1e-15
.control
dc vcode 0 63 1
* output: current taken from tp less that taken from tn
let iout = i(vtps) - i(vtns)
let lsb = (iout[63] - iout[0]) / 63
let step = iout[1,63] - iout[0,62]
let dnl = step / lsb - 1
let ideal = iout[0] + lsb * v(code)
let inl = (iout - ideal) / lsb
let dnl_min_lsb = vecmin(dnl)
let dnl_max_lsb = vecmax(dnl)
let inl_max_lsb = vecmax(abs(inl))
let lsb_na = lsb * 1e9
let vload_v = v(vl)[0]
let vdrain_v = v(vc)[0]
print dnl_min_lsb dnl_max_lsb inl_max_lsb lsb_na vload_v vdrain_v
wrdata trimdac_dnl.txt iout
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
