peakdet_gain: envelope gain of the peak detector alone at 0.4 V peak, into the lpf's passives
* runs and figures: reference manual, "peakdet_gain"

.param vpk=0.4
.param dstep=0.1
.param fcar=10e6

Vdd  vdd  0 {vdd}
Ib   vdd  vbn 1u
* copy of the comparator's master bias diode
XMB  vbn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1

* carrier down by dstep at 8 us (0.24 us ramp, off the carrier's peaks); dstep = 0 for the reference
Vmod mod 0 pwl(0 1 7.88u 1 8.12u {1 - dstep})
Bcar car 0 V = {vpk} * v(mod) * sin(2*pi*{fcar}*time)
Rs   car rf_in 1k
Cpad rf_in 0 0.5p

xpd  rf_in pk vbn vdd 0 peakdet
* the lpf's passives, tie released: R1A C1A, R1B C1B to env, R2 C2 to mean
XR1A pk n1 0 rppd w=0.5u l=178.8u m=1 b=0
XC1A n1 0 cap_cmim w=24.1u l=24.1u m=1
XR1B n1 env 0 rppd w=0.5u l=910u m=1 b=0
XC1B env 0 cap_cmim w=8.9u l=8.9u m=1
XR2  n1 mean 0 rppd w=0.5u l=10000u m=1 b=0
XC2  mean 0 cap_cmim w=44.15u l=44.15u m=1
* the comparator's input gates and the wire to it
Cle  env  0 58f
Clm  mean 0 58f

* settled start near the envelope's level; the reference run shares the drift
.ic v(pk)={1.05 * vpk} v(n1)={1.05 * vpk} v(env)={1.05 * vpk} v(mean)={1.05 * vpk}

.option method=gear reltol=1e-4
.save v(env) v(pk)
.tran 2n 12u 0 2n

.control
option numdgt=7
alterparam dstep = 0
reset
run
meas tran ea avg v(env) from=11u to=12u
set ref = "$&ea"
alterparam dstep = 0.1
reset
run
meas tran eb avg v(env) from=11u to=12u
meas tran e0 avg v(env) from=7u to=8u
let ref = $ref
let gain_0v4 = (ref - eb) / (0.1 * 0.4)
let env_cm_0v4_v = e0
echo "gain_0v4 = $&gain_0v4"
echo "env_cm_0v4_v = $&env_cm_0v4_v"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
