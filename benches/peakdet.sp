peakdet: peak detector with the lpf attached, envelope gain, common mode, fall slew, ripple, current (R10)
* runs and figures: reference manual, "peakdet"

.param vpk_run=0.4
.param fcar=10e6

Vdd  vdd  0 pwl(0 0 1u {vdd})
Vddp vddp 0 pwl(0 0 1u {vdd})
Vddl vddl 0 pwl(0 0 1u {vddl})
Vbs  vbs  0 pwl(0 0 1u {vdd})
Ib   vbs  vbn pwl(0 0 1u 1u)
* copy of the comparator's master bias diode
XMB  vbn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1

* tie: 1 until 8 us, through 1 kohm with 5 ns edges
Vtie tie_s 0 pwl(0 0 1u {vddl} 8u {vddl} 8.005u 0)
Rtie tie_s tie 1k

* carrier envelope factor: 1, then 0.9 from 27 us, then 0.3 from 32 us (linear 0.24 us ramps)
Vmod mod 0 pwl(0 1 26.88u 1 27.12u 0.9 31.88u 0.9 32.12u 0.3)
Bcar car 0 V = {vpk_run} * v(mod) * sin(2*pi*{fcar}*time)
Rs   car rf_in 1k
Cpad rf_in 0 0.5p

xpd  rf_in pk vbn vddp 0 peakdet
xlpf pk env mean tie vdd vddl 0 lpf
* the comparator's input gates and the wire to it
Cle  env  0 58f
Clm  mean 0 58f

.option method=gear reltol=1e-4
.save v(pk) v(env) v(mean) v(mod) i(vddp)
.tran 2n 36u 0 2n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* ---- 0.25 V peak
alterparam vpk_run = 0.25
reset
run
meas tran ea avg v(env) from=25.8u to=26.8u
meas tran eb avg v(env) from=29.5u to=30u
meas tran rp pp v(env) from=25.8u to=26.8u
meas tran ii avg i(vddp) from=25.8u to=26.8u
let gain_0v25 = (ea - eb) / (0.1 * 0.25)
let env_cm_0v25_v = ea
let dst = abs(v(env) - ea)
meas tran tst when dst=1m cross=LAST from=0.5u to=26.8u
let startup_0v25_us = tst * 1e6
let ripple_0v25_mv = rp * 1e3
let idd_0v25_ua = -ii * 1e6
wrdata peakdet_0v25.dat v(pk) v(env) v(mean) v(mod)
set g1 = "$&gain_0v25"
set c1 = "$&env_cm_0v25_v"
set r1 = "$&ripple_0v25_mv"
set i1 = "$&idd_0v25_ua"
set s1 = "$&startup_0v25_us"

* ---- 0.4 V peak
alterparam vpk_run = 0.4
reset
run
meas tran ea avg v(env) from=25.8u to=26.8u
meas tran eb avg v(env) from=29.5u to=30u
meas tran rp pp v(env) from=25.8u to=26.8u
meas tran ii avg i(vddp) from=25.8u to=26.8u
let gain_0v4 = (ea - eb) / (0.1 * 0.4)
let env_cm_0v4_v = ea
let dst = abs(v(env) - ea)
meas tran tst when dst=1m cross=LAST from=0.5u to=26.8u
let startup_0v4_us = tst * 1e6
let ripple_0v4_mv = rp * 1e3
let idd_0v4_ua = -ii * 1e6
wrdata peakdet_0v4.dat v(pk) v(env) v(mean) v(mod)
set g2 = "$&gain_0v4"
set c2 = "$&env_cm_0v4_v"
set r2 = "$&ripple_0v4_mv"
set i2 = "$&idd_0v4_ua"
set s2 = "$&startup_0v4_us"

* ---- 1.2 V peak, and the fall slew
alterparam vpk_run = 1.2
reset
run
meas tran ea avg v(env) from=25.8u to=26.8u
meas tran eb avg v(env) from=29.5u to=30u
meas tran rp pp v(env) from=25.8u to=26.8u
meas tran ii avg i(vddp) from=25.8u to=26.8u
meas tran fa avg v(env) from=32.45u to=32.55u
meas tran fb avg v(env) from=33.45u to=33.55u
let gain_1v2 = (ea - eb) / (0.1 * 1.2)
let env_cm_1v2_v = ea
let dst = abs(v(env) - ea)
meas tran tst when dst=1m cross=LAST from=0.5u to=26.8u
let startup_1v2_us = tst * 1e6
let ripple_1v2_mv = rp * 1e3
let idd_1v2_ua = -ii * 1e6
* fall slew over the 1 us between the two windows' centres
let fall_slew_v_per_us = (fa - fb) / 1
wrdata peakdet_1v2.dat v(pk) v(env) v(mean) v(mod)

let g1 = $g1
let c1 = $c1
let r1 = $r1
let i1 = $i1
let g2 = $g2
let c2 = $c2
let r2 = $r2
let i2 = $i2
let s1 = $s1
let s2 = $s2
let s3 = startup_1v2_us
let s12 = (s1 + s2 + abs(s1 - s2)) / 2
let smax = (s12 + s3 + abs(s12 - s3)) / 2
* worst of three: max(a, b) = (a + b + |a - b|) / 2, twice
let r3 = ripple_1v2_mv
let r12 = (r1 + r2 + abs(r1 - r2)) / 2
let rmax = (r12 + r3 + abs(r12 - r3)) / 2
let i3 = idd_1v2_ua
let i12 = (i1 + i2 + abs(i1 - i2)) / 2
let imax = (i12 + i3 + abs(i12 - i3)) / 2
echo "gain_0v25 = $&g1"
echo "gain_0v4 = $&g2"
echo "gain_1v2 = $&gain_1v2"
echo "env_cm_0v25_v = $&c1"
echo "env_cm_0v4_v = $&c2"
echo "env_cm_1v2_v = $&env_cm_1v2_v"
echo "ripple_0v25_mv = $&r1"
echo "ripple_0v4_mv = $&r2"
echo "ripple_1v2_mv = $&ripple_1v2_mv"
echo "ripple_mv = $&rmax"
echo "fall_slew_v_per_us = $&fall_slew_v_per_us"
echo "idd_0v25_ua = $&i1"
echo "idd_0v4_ua = $&i2"
echo "idd_1v2_ua = $&idd_1v2_ua"
echo "idd_pd_ua = $&imax"
echo "startup_0v25_us = $&s1"
echo "startup_0v4_us = $&s2"
echo "startup_1v2_us = $&s3"
echo "startup_us = $&smax"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
