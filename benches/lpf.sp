lpf: envelope and mean filters, tie switch both ways, tau1, tau2, residual (R3, R9)

.param fcar=10e6

Vdd  vdd  0 pwl(0 0 1u {vdd})
Vddl vddl 0 pwl(0 0 1u {vddl})
Vbs  vbs  0 pwl(0 0 1u {vdd})
Ib   vbs  vbn pwl(0 0 1u 1u)
* copy of the comparator's master bias diode
XMB  vbn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1

* tie: 1 until 20 us, 0 until 62 us, then 1
Vtie tie_s 0 pwl(0 0 1u {vddl} 20u {vddl} 20.005u 0 62u 0 62.005u {vddl})
Rtie tie_s tie 1k

* carrier envelope factor: 1, 1.1 from 10 us, 1.21 from 20 us (linear 0.24 us ramps centred there;
* ramps starting at 9.875 us stop ngspice with a too-small time step)
Vmod mod 0 pwl(0 1 9.88u 1 10.12u 1.1 19.88u 1.1 20.12u 1.21)
Bcar car 0 V = 0.4 * v(mod) * sin(2*pi*{fcar}*time)
Rs   car rf_in 1k
Cpad rf_in 0 0.5p

xpd  rf_in pk vbn vdd 0 peakdet
xlpf pk env mean tie vdd vddl 0 lpf
* the comparator's input gates and the wire to it
Cle  env  0 58f
Clm  mean 0 58f

* second instance: stiff step source at pk
Vpk2 pk2 0 pwl(0 0 1u 0.45 9.995u 0.45 10.005u 0.49 19.995u 0.49 20.005u 0.53)
xlpf2 pk2 env2 mean2 tie vdd vddl 0 lpf
Cle2 env2  0 58f
Clm2 mean2 0 58f

.option method=gear reltol=1e-4
.save v(pk) v(env) v(mean) v(xlpf.tie_hv) v(vdd) v(env2) v(mean2) v(xlpf2.tie_hv)
.tran 2n 66u 0 2n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lpf.dat v(pk) v(env) v(mean) v(xlpf.tie_hv) v(env2) v(mean2)
let dem = v(env) - v(mean)

* ---- supply at the release
let vsup = v(vdd)
meas tran vs find vsup at=22u

* ---- instance xlpf2, step source
let dem2 = v(env2) - v(mean2)
* tied: step at 10 us
meas tran ef avg v(env2) from=18u to=19.8u
meas tran mf avg v(mean2) from=18u to=19.8u
meas tran m0 avg v(mean2) from=9.7u to=9.9u
let de = abs(v(env2) - ef)
let dm = abs(v(mean2) - mf)
meas tran tse when de=1m cross=LAST from=10u to=19.8u
meas tran tsm when dm=1m cross=LAST from=10u to=19.8u
let m63 = m0 + 0.632 * (mf - m0)
meas tran tm63 when v(mean2)=m63 rise=1 from=10u
let settle_tie_us = ((tse + tsm + abs(tse - tsm)) / 2 - 10u) * 1e6
let tau_tie_us = (tm63 - 10u) * 1e6
meas tran dtie1 find dem2 at=19.8u
meas tran hv1 find v(xlpf2.tie_hv) at=19.8u
* released at 20 us with a step up
meas tran e1 avg v(env2) from=19.7u to=19.9u
meas tran e2 avg v(env2) from=21.4u to=21.6u
let e63 = e1 + 0.632 * (e2 - e1)
meas tran te63 when v(env2)=e63 rise=1 from=20u
let tau1_us = (te63 - 20u) * 1e6
meas tran r30 find dem2 at=30u
meas tran r50 find dem2 at=50u
meas tran r60 find dem2 at=60u
let tau2_us = 20 / ln(r30 / r50)
let residual_pct = 100 * r60 / (e2 - e1)
meas tran doff find dem2 at=22u
meas tran hv0 find v(xlpf2.tie_hv) at=22u
* tied again at 62 us
meas tran dtie2 find dem2 at=66u
meas tran hv2 find v(xlpf2.tie_hv) at=66u
let fails = (abs(dtie1) >= 1m) + (abs(dtie2) >= 1m) + (doff <= 10m) + (hv1 <= 0.9 * vs) + (hv2 <= 0.9 * vs) + (hv0 >= 0.1 * vs)

* ---- instance xlpf, driven by the peakdet
let dem = v(env) - v(mean)
* tied: step at 10 us
meas tran ef_pd avg v(env) from=18u to=19.8u
meas tran mf_pd avg v(mean) from=18u to=19.8u
meas tran m0_pd avg v(mean) from=9.7u to=9.9u
let de_pd = abs(v(env) - ef_pd)
let dm_pd = abs(v(mean) - mf_pd)
meas tran tse_pd when de_pd=1m cross=LAST from=10u to=19.8u
meas tran tsm_pd when dm_pd=1m cross=LAST from=10u to=19.8u
let m63_pd = m0_pd + 0.632 * (mf_pd - m0_pd)
meas tran tm63_pd when v(mean)=m63_pd rise=1 from=10u
let settle_tie_pd_us = ((tse_pd + tsm_pd + abs(tse_pd - tsm_pd)) / 2 - 10u) * 1e6
let tau_tie_pd_us = (tm63_pd - 10u) * 1e6
meas tran dtie1_pd find dem at=19.8u
meas tran hv1_pd find v(xlpf.tie_hv) at=19.8u
* released at 20 us with a step up
meas tran e1_pd avg v(env) from=19.7u to=19.9u
meas tran e2_pd avg v(env) from=21.4u to=21.6u
let e63_pd = e1_pd + 0.632 * (e2_pd - e1_pd)
meas tran te63_pd when v(env)=e63_pd rise=1 from=20u
let tau1_pd_us = (te63_pd - 20u) * 1e6
meas tran r30_pd find dem at=30u
meas tran r50_pd find dem at=50u
meas tran r60_pd find dem at=60u
let tau2_pd_us = 20 / ln(r30_pd / r50_pd)
let residual_pd_pct = 100 * r60_pd / (e2_pd - e1_pd)
meas tran doff_pd find dem at=22u
meas tran hv0_pd find v(xlpf.tie_hv) at=22u
* tied again at 62 us
meas tran dtie2_pd find dem at=66u
meas tran hv2_pd find v(xlpf.tie_hv) at=66u
let fails_pd = (abs(dtie1_pd) >= 1m) + (abs(dtie2_pd) >= 1m) + (doff_pd <= 10m) + (hv1_pd <= 0.9 * vs) + (hv2_pd <= 0.9 * vs) + (hv0_pd >= 0.1 * vs)

let tie_ok = (fails + fails_pd) = 0
let tie_on_mv = abs(dtie1_pd) * 1e3
let tie_off_mv = doff_pd * 1e3
let tie_again_mv = abs(dtie2_pd) * 1e3
let tie_hv_on_v = hv1_pd
let tie_hv_off_v = hv0_pd
echo "settle_tie_us = $&settle_tie_us"
echo "tau_tie_us = $&tau_tie_us"
echo "tau1_us = $&tau1_us"
echo "tau2_us = $&tau2_us"
echo "residual_pct = $&residual_pct"
echo "settle_tie_pd_us = $&settle_tie_pd_us"
echo "tau_tie_pd_us = $&tau_tie_pd_us"
echo "tau1_pd_us = $&tau1_pd_us"
echo "tau2_pd_us = $&tau2_pd_us"
echo "residual_pd_pct = $&residual_pd_pct"
echo "tie_on_mv = $&tie_on_mv"
echo "tie_off_mv = $&tie_off_mv"
echo "tie_again_mv = $&tie_again_mv"
echo "tie_hv_on_v = $&tie_hv_on_v"
echo "tie_hv_off_v = $&tie_hv_off_v"
echo "tie_ok = $&tie_ok"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
