lpf tau2: stiff step at pk with the tie open, mean's tail fitted

Vdd  vdd  0 {vdd}
Vddl vddl 0 {vddl}
Vtie tie  0 0
* 100 mV step at 1 us, 10 ns edge; every node starts at 0.45 V from the operating point
Vpk  pk   0 pwl(0 0.45 1u 0.45 1.01u 0.55)
xlpf pk env mean tie vdd vddl 0 lpf
* the comparator's input gates and the wire to it
Cle  env  0 58f
Clm  mean 0 58f

.option method=gear reltol=1e-4
.save v(pk) v(env) v(mean)
.tran 10n 36u 0 20n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lpf_tau2.dat v(pk) v(env) v(mean)
let dem = v(env) - v(mean)
meas tran m0 find v(mean) at=0.9u
meas tran e6 find v(env) at=6u
* tail from 11 to 31 us after the step, where the slowest pole alone remains (R2 spreads its
* substrate capacitance along the line, so the first microseconds are not exponential)
meas tran d12 find dem at=12u
meas tran d32 find dem at=32u
let tau2_us = 20 / ln(d12 / d32)
let env_step_mv = (e6 - m0) * 1e3
echo "tau2_us = $&tau2_us"
echo "env_step_mv = $&env_step_mv"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
