shifters: the two vddl-to-vdd level shifters (lpf tie switch, comparator hyst_en) switched both ways

.option method=gear reltol=1e-4
.param cm=0.6

Vdd  vdd  0 pwl(0 0 1u {vdd})
Vddl vddl 0 pwl(0 0 1u {vddl})
Ibias vdd ibias pwl(0 0 1u 1u)

* tie and hyst_en: 1 until 6 us, 0 until 12 us, 1 until 18 us, then 0
Vtie tie_s 0 pwl(0 0 1u {vddl} 6u {vddl} 6.005u 0 12u 0 12.005u {vddl} 18u {vddl} 18.005u 0)
Rtie tie_s tie 1k
Vhy  hy_s  0 pwl(0 0 1u {vddl} 6u {vddl} 6.005u 0 12u 0 12.005u {vddl} 18u {vddl} 18.005u 0)
Rhy  hy_s  hyst_en 1k

* pk: 100 mV steps (0.2 us edges) at 2.2 us (tie on), 7 us (off), 12.2 us (on), 19 us (off)
Vpk pk 0 pwl(0 {cm} 2.1u {cm} 2.3u {cm+0.1} 6.9u {cm+0.1} 7.1u {cm} 12.1u {cm} 12.3u {cm+0.1}
+ 18.9u {cm+0.1} 19.1u {cm})

xlpf pk env mean tie vdd vddl 0 lpf
xcmp env mean out tp tn hyst_en ibias vbn vdd vddl 0 comparator
* outbuf's input capacitance as the comparator's load (a stage of the same kind)
xob  out dout vdd vddl 0 outbuf

.save v(env) v(mean) v(tie) v(hyst_en) v(xcmp.hyst_hv) v(vdd)
.tran 5n 24u 0 20n

.control
run
meas tran e_on1 find v(env) at=5.9u
meas tran m_on1 find v(mean) at=5.9u
meas tran e_off1 find v(env) at=9u
meas tran m_off1 find v(mean) at=9u
meas tran e_on2 find v(env) at=17.9u
meas tran m_on2 find v(mean) at=17.9u
meas tran e_off2 find v(env) at=21u
meas tran m_off2 find v(mean) at=21u
meas tran h_on1  find v(xcmp.hyst_hv) at=5.9u
meas tran h_off1 find v(xcmp.hyst_hv) at=11.9u
meas tran h_on2  find v(xcmp.hyst_hv) at=17.9u
meas tran h_off2 find v(xcmp.hyst_hv) at=23.9u
meas tran vsup   find v(vdd) at=23.9u
let tie_on1_mv  = abs(e_on1 - m_on1) * 1e3
let tie_off1_mv = abs(e_off1 - m_off1) * 1e3
let tie_on2_mv  = abs(e_on2 - m_on2) * 1e3
let tie_off2_mv = abs(e_off2 - m_off2) * 1e3
let hyst_on1_v  = h_on1
let hyst_off1_v = h_off1
let hyst_on2_v  = h_on2
let hyst_off2_v = h_off2
let shifter_failures = (tie_on1_mv ge 2) + (tie_on2_mv ge 2) + (tie_off1_mv le 20) + (tie_off2_mv le 20) + (h_on1 le 0.9 * vsup) + (h_on2 le 0.9 * vsup) + (h_off1 ge 0.1 * vsup) + (h_off2 ge 0.1 * vsup)
echo "tie_on1_mv = $&tie_on1_mv"
echo "tie_off1_mv = $&tie_off1_mv"
echo "tie_on2_mv = $&tie_on2_mv"
echo "tie_off2_mv = $&tie_off2_mv"
echo "hyst_on1_v = $&hyst_on1_v"
echo "hyst_off1_v = $&hyst_off1_v"
echo "hyst_on2_v = $&hyst_on2_v"
echo "hyst_off2_v = $&hyst_off2_v"
echo "shifter_failures = $&shifter_failures"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
