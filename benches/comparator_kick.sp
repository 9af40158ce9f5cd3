comparator_kick: comparator steps through the lpf's own R and C against low-impedance steps (R15)

.option method=gear reltol=1e-4
* env common mode at 0.4 V peak (peakdet bench: 0.41 slow, 0.47 fast)
.param cm=0.45

vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vsupb vbs 0 {vdd}
vsupld vddld 0 {vddl}
vsupc vddc 0 {vddl}
vzero lo 0 0

* ---- L: inputs through 1 kohm (as comparator_step D), code 100000
ibl vbs ibiasl 1u
xcmpl inpl innl outl tpl tnl hec ibiasl vbnl vdd vddl 0 comparator
xdacl tpl tnl lo lo lo lo lo hic vbnl vdd vddl 0 trimdac
xobl outl doutl vdd vddl 0 outbuf
xldl ldl doutl vddld 0 sg13g2_buf_1
cldl doutl 0 10f
* 50 points: an alter of this PWL writes exactly 100 values
vinl inls 0 dc {cm} pwl(0 {cm} 1 {cm} 2 {cm} 3 {cm} 4 {cm} 5 {cm} 6 {cm} 7 {cm} 8 {cm} 9 {cm} 10 {cm} 11 {cm} 12 {cm} 13 {cm} 14 {cm} 15 {cm} 16 {cm} 17 {cm} 18 {cm} 19 {cm} 20 {cm} 21 {cm} 22 {cm} 23 {cm} 24 {cm} 25 {cm} 26 {cm} 27 {cm} 28 {cm} 29 {cm} 30 {cm} 31 {cm} 32 {cm} 33 {cm} 34 {cm} 35 {cm} 36 {cm} 37 {cm} 38 {cm} 39 {cm} 40 {cm} 41 {cm} 42 {cm} 43 {cm} 44 {cm} 45 {cm} 46 {cm} 47 {cm} 48 {cm} 49 {cm})
rinl inls inpl 1k
vinnl innls 0 {cm}
rinnl innls innl 1k

* ---- F: inp = env, inn = mean of an lpf fed at pk, code 100000
ibf vbs ibiasf 1u
xlpff pk envf meanf tie vdd vddl 0 lpf
xcmpf envf meanf outf tpf tnf hec ibiasf vbnf vdd vddl 0 comparator
xdacf tpf tnf lo lo lo lo lo hic vbnf vdd vddl 0 trimdac
xobf outf doutf vdd vddl 0 outbuf
xldf ldf doutf vddld 0 sg13g2_buf_1
cldf doutf 0 10f

* ---- R: as F, code 111111 (rising steps) or 000000 (falling): never flips, no kick
ibr vbs ibiasr 1u
xlpfr pk envr meanr tie vdd vddl 0 lpf
xcmpr envr meanr outr tpr tnr hec ibiasr vbnr vdd vddl 0 comparator
xdacr tpr tnr tr tr tr tr tr tr vbnr vdd vddl 0 trimdac
xobr outr doutr vdd vddl 0 outbuf
xldr ldr doutr vddld 0 sg13g2_buf_1
cldr doutr 0 10f

* ---- controls at vddl level: hyst_en = 1, trim5 = 1 (code 100000), tie and R's code from PWLs
rhe vddc hec 1k
rhi vddc hic 1k
* 40 points each: alters write exactly 80 values
vpk pks 0 dc {cm} pwl(0 {cm} 1 {cm} 2 {cm} 3 {cm} 4 {cm} 5 {cm} 6 {cm} 7 {cm} 8 {cm} 9 {cm} 10 {cm} 11 {cm} 12 {cm} 13 {cm} 14 {cm} 15 {cm} 16 {cm} 17 {cm} 18 {cm} 19 {cm} 20 {cm} 21 {cm} 22 {cm} 23 {cm} 24 {cm} 25 {cm} 26 {cm} 27 {cm} 28 {cm} 29 {cm} 30 {cm} 31 {cm} 32 {cm} 33 {cm} 34 {cm} 35 {cm} 36 {cm} 37 {cm} 38 {cm} 39 {cm})
rpk pks pk 1
vtie ties 0 dc {vddl} pwl(0 {vddl} 1 {vddl} 2 {vddl} 3 {vddl} 4 {vddl} 5 {vddl} 6 {vddl} 7 {vddl} 8 {vddl} 9 {vddl} 10 {vddl} 11 {vddl} 12 {vddl} 13 {vddl} 14 {vddl} 15 {vddl} 16 {vddl} 17 {vddl} 18 {vddl} 19 {vddl} 20 {vddl} 21 {vddl} 22 {vddl} 23 {vddl} 24 {vddl} 25 {vddl} 26 {vddl} 27 {vddl} 28 {vddl} 29 {vddl} 30 {vddl} 31 {vddl} 32 {vddl} 33 {vddl} 34 {vddl} 35 {vddl} 36 {vddl} 37 {vddl} 38 {vddl} 39 {vddl})
rtie ties tie 1k
vtr trs 0 dc {vddl} pwl(0 {vddl} 1 {vddl} 2 {vddl} 3 {vddl} 4 {vddl} 5 {vddl} 6 {vddl} 7 {vddl} 8 {vddl} 9 {vddl} 10 {vddl} 11 {vddl} 12 {vddl} 13 {vddl} 14 {vddl} 15 {vddl} 16 {vddl} 17 {vddl} 18 {vddl} 19 {vddl} 20 {vddl} 21 {vddl} 22 {vddl} 23 {vddl} 24 {vddl} 25 {vddl} 26 {vddl} 27 {vddl} 28 {vddl} 29 {vddl} 30 {vddl} 31 {vddl} 32 {vddl} 33 {vddl} 34 {vddl} 35 {vddl} 36 {vddl} 37 {vddl} 38 {vddl} 39 {vddl})
rtr trs tr 1k

* first guesses for the latches (hysteresis pairs, shifters): L and F low, R low (code 111111)
* the latches start on a side: their load nodes tn, tp inside (tpl, tnl and the like are the pair drains)
.nodeset v(xcmpl.tn)=0.8 v(xcmpl.tp)=0.1 v(xcmpf.tn)=0.8 v(xcmpf.tp)=0.1 v(xcmpr.tn)=0.8 v(xcmpr.tp)=0.1
.nodeset v(xcmpl.hyst_hv)={vdd} v(xcmpf.hyst_hv)={vdd} v(xcmpr.hyst_hv)={vdd}
.nodeset v(xcmpl.hyst_hvb)=0 v(xcmpf.hyst_hvb)=0 v(xcmpr.hyst_hvb)=0
.nodeset v(outl)=0 v(outf)=0 v(outr)=0 v(doutl)=0 v(doutf)=0 v(doutr)=0
.nodeset v(xlpff.tie_hv)={vdd} v(xlpfr.tie_hv)={vdd}

.save v(inls) v(inpl) v(innl) v(doutl) v(pk) v(envf) v(meanf) v(doutf) v(tnf) v(tpf)
.save v(envr) v(meanr) v(doutr) v(tie)

.csparam cm_c = {cm}
.csparam vddl_c = {vddl}

.control
set num_threads=1
let c0 = cm_c
let c1 = vddl_c/2
let c2 = vddl_c
set cmv = "$&c0"
set vh = "$&c1"
set vl = "$&c2"
let lo = c0 - 0.025
let hi = c0 + 0.025
set slo = "$&lo"
set shi = "$&hi"

* ---------------- A: L's trips on ramps (F and R rest, tied)
* coarse: -25 -> +25 -> -25 mV at 2 mV/us
let pv = vector(100)
let pv[0] = 0
let pv[1] = $slo
let pv[2] = 1e-6
let pv[3] = $slo
let pv[4] = 26e-6
let pv[5] = $shi
let pv[6] = 29e-6
let pv[7] = $shi
let pv[8] = 54e-6
let pv[9] = $slo
let j = 10
while j lt 100
  let pv[j] = pv[j-2] + 1e-6
  let pv[j+1] = pv[j-1]
  let j = j + 2
end
alter @vinl[pwl] = pv
tran 20n 56u 0 100n
let vdif = v(inls) - $cmv
meas tran ca_tup when v(doutl)=$vh rise=1
meas tran ca_tdn when v(doutl)=$vh fall=1
meas tran ca_up find vdif at=ca_tup
meas tran ca_dn find vdif at=ca_tdn
set s_cup = "$&ca_up"
set s_cdn = "$&ca_dn"
* fine: 0.05 mV/us from 4 mV before each coarse trip to 1 mV past it, 5 mV/us elsewhere
let u1 = $cmv + $s_cup - 0.004
let u2 = $cmv + $s_cup + 0.001
let w1 = $cmv + $s_cdn + 0.004
let w2 = $cmv + $s_cdn - 0.001
let pv = vector(100)
let pv[0] = 0
let pv[1] = $slo
let pv[2] = 1e-6
let pv[3] = $slo
let pv[4] = pv[2] + (u1 - $slo)/5e3
let pv[5] = u1
let pv[6] = pv[4] + (u2 - u1)/50
let pv[7] = u2
let pv[8] = pv[6] + (u2 - w1)/5e3
let pv[9] = w1
let pv[10] = pv[8] + (w1 - w2)/50
let pv[11] = w2
let pv[12] = pv[10] + (w2 - $slo)/5e3
let pv[13] = $slo
let pv[14] = pv[12] + 1e-6
let pv[15] = $slo
let j = 16
while j lt 100
  let pv[j] = pv[j-2] + 1e-6
  let pv[j+1] = pv[j-1]
  let j = j + 2
end
alter @vinl[pwl] = pv
let tend = pv[14]
set stend = "$&tend"
tran 20n $stend 0 100n
let vdif = v(inls) - $cmv
meas tran a_tup when v(doutl)=$vh rise=1
meas tran a_tdn when v(doutl)=$vh fall=1
meas tran a_up find vdif at=a_tup
meas tran a_dn find vdif at=a_tdn
set s_up = "$&a_up"
set s_dn = "$&a_dn"

* ---------------- S: steps 3, 5, 8 mV beyond each trip, rising for even k, from tk = 2 + 11.5 k us:
* tie on to tk+4u, 5 mV beyond the opposite trip from tk+4.5u, the step at tk+5.5u (10 ns edges)
let od = vector(6)
let od[0] = 0.003
let od[1] = 0.003
let od[2] = 0.005
let od[3] = 0.005
let od[4] = 0.008
let od[5] = 0.008
let pl = vector(100)
let pp = vector(80)
let pt = vector(80)
let pr = vector(80)
let pl[0] = 0
let pl[1] = $cmv
let pp[0] = 0
let pp[1] = $cmv
let pt[0] = 0
let pt[1] = $vl
let pr[0] = 0
let pr[1] = $vl
let jl = 2
let jp = 2
let k = 0
while k lt 6
  let tk = 2e-6 + 11.5e-6*k
  let pre = $s_dn - 0.005
  let tgt = $s_up + od[k]
  let rlev = $vl
  let par = k - 2*floor(k/2)
  if par eq 1
    let pre = $s_up + 0.005
    let tgt = $s_dn - od[k]
    let rlev = 0
  end
  * L: from the pre level to the target, 10 ns edges
  let pl[jl] = tk + 4.5e-6
  let pl[jl+1] = pl[jl-1]
  let pl[jl+2] = tk + 4.5e-6 + 10n
  let pl[jl+3] = $cmv + pre
  let pl[jl+4] = tk + 5.5e-6
  let pl[jl+5] = $cmv + pre
  let pl[jl+6] = tk + 5.5e-6 + 10n
  let pl[jl+7] = $cmv + tgt
  let jl = jl + 8
  * pk: back to cm while tied, then the same two levels
  let pp[jp] = tk
  let pp[jp+1] = pp[jp-1]
  let pp[jp+2] = tk + 10n
  let pp[jp+3] = $cmv
  let pp[jp+4] = tk + 4.5e-6
  let pp[jp+5] = $cmv
  let pp[jp+6] = tk + 4.5e-6 + 10n
  let pp[jp+7] = $cmv + pre
  let pp[jp+8] = tk + 5.5e-6
  let pp[jp+9] = $cmv + pre
  let pp[jp+10] = tk + 5.5e-6 + 10n
  let pp[jp+11] = $cmv + tgt
  * tie: on from tk, off at tk + 4 us (5 ns edges); R's code set at tk
  let pt[jp] = tk
  let pt[jp+1] = pt[jp-1]
  let pt[jp+2] = tk + 5n
  let pt[jp+3] = $vl
  let pt[jp+4] = tk + 4e-6
  let pt[jp+5] = $vl
  let pt[jp+6] = tk + 4e-6 + 5n
  let pt[jp+7] = 0
  let pt[jp+8] = tk + 4.5e-6
  let pt[jp+9] = 0
  let pt[jp+10] = tk + 5.5e-6
  let pt[jp+11] = 0
  let pr[jp] = tk
  let pr[jp+1] = pr[jp-1]
  let pr[jp+2] = tk + 5n
  let pr[jp+3] = rlev
  let pr[jp+4] = tk + 4e-6
  let pr[jp+5] = rlev
  let pr[jp+6] = tk + 4.5e-6
  let pr[jp+7] = rlev
  let pr[jp+8] = tk + 5e-6
  let pr[jp+9] = rlev
  let pr[jp+10] = tk + 5.5e-6
  let pr[jp+11] = rlev
  let jp = jp + 12
  let k = k + 1
end
while jl lt 100
  let pl[jl] = pl[jl-2] + 1e-6
  let pl[jl+1] = pl[jl-1]
  let jl = jl + 2
end
while jp lt 80
  let pp[jp] = pp[jp-2] + 1e-6
  let pp[jp+1] = pp[jp-1]
  let pt[jp] = pt[jp-2] + 1e-6
  let pt[jp+1] = pt[jp-1]
  let pr[jp] = pr[jp-2] + 1e-6
  let pr[jp+1] = pr[jp-1]
  let jp = jp + 2
end
alter @vinl[pwl] = pl
alter @vpk[pwl] = pp
alter @vtie[pwl] = pt
alter @vtr[pwl] = pr
tran 5n 71u 0 20n
let dref = v(envr) - v(meanr)
let denv = v(envf) - v(envr)
let dmean = v(meanf) - v(meanr)
wrdata kick.txt v(inpl) v(doutl) v(pk) v(envf) v(meanf) v(envr) v(meanr) v(doutf) v(tnf) v(tpf) v(tie)

let k = 0
let kemax = 0
let kmmax = 0
while k lt 6
  let tk = 2e-6 + 11.5e-6*k
  let ts = tk + 5.5e-6 + 5n
  let tw = tk + 5.5e-6
  let tz = tk + 11.4e-6
  set sts = "$&ts"
  set stw = "$&tw"
  set stz = "$&tz"
  if k gt 0
    unlet tl tf tc demax demin dm dflip
  end
  let par = k - 2*floor(k/2)
  if par eq 0
    meas tran tl when v(doutl)=$vh rise=1 td=$stw
    meas tran tf when v(doutf)=$vh rise=1 td=$stw
    let trip = $s_up
    meas tran tc when dref=$s_up rise=1 td=$stw
  else
    meas tran tl when v(doutl)=$vh fall=1 td=$stw
    meas tran tf when v(doutf)=$vh fall=1 td=$stw
    let trip = $s_dn
    meas tran tc when dref=$s_dn fall=1 td=$stw
  end
  let ta = tf - 0.2e-6
  let tb = tf + 1e-6
  let tm = tf + 2e-6
  set sta = "$&ta"
  set stb = "$&tb"
  set stm = "$&tm"
  meas tran demax max denv from=$sta to=$stb
  meas tran demin min denv from=$sta to=$stb
  meas tran dm find dmean at=$stm
  meas tran dflip find dref at=tf
  * delays: L from its step, F from the pk step, F from R's env - mean crossing the trip
  let dl = (tl - ts)*1e6
  let dfl = (tf - ts)*1e6
  let dcr = (tf - tc)*1e6
  * R's env - mean beyond the trip at F's flip (the mean drifts with tau2 meanwhile)
  let odf = abs(dflip - trip)*1e3
  * kick: largest |env F - env R| from 0.2 us before to 1 us after F's flip; mean 2 us after
  let ke = (abs(demax) + abs(demin) + abs(abs(demax) - abs(demin)))/2*1e3
  let km = abs(dm)*1e3
  if k eq 0
    let dl3r = dl
    let df3r = dfl
    let dc3r = dcr
    let od3r = odf
    let ke3r = ke
    let km3r = km
  end
  if k eq 1
    let dl3f = dl
    let df3f = dfl
    let dc3f = dcr
    let od3f = odf
    let ke3f = ke
    let km3f = km
  end
  if k eq 2
    let dl5r = dl
    let df5r = dfl
    let dc5r = dcr
    let od5r = odf
    let ke5r = ke
    let km5r = km
  end
  if k eq 3
    let dl5f = dl
    let df5f = dfl
    let dc5f = dcr
    let od5f = odf
    let ke5f = ke
    let km5f = km
  end
  if k eq 4
    let dl8r = dl
    let df8r = dfl
    let dc8r = dcr
    let od8r = odf
    let ke8r = ke
    let km8r = km
  end
  if k eq 5
    let dl8f = dl
    let df8f = dfl
    let dc8f = dcr
    let od8f = odf
    let ke8f = ke
    let km8f = km
  end
  let kemax = (kemax + ke + abs(kemax - ke))/2
  let kmmax = (kmmax + km + abs(kmmax - km))/2
  let k = k + 1
end
* worse of rise and fall; the largest of the six steps
let trip_hi_mv = $s_up*1000
let trip_lo_mv = $s_dn*1000
let delay_lowz_3mv_us = (dl3r + dl3f + abs(dl3r - dl3f))/2
let delay_lowz_5mv_us = (dl5r + dl5f + abs(dl5r - dl5f))/2
let delay_lowz_8mv_us = (dl8r + dl8f + abs(dl8r - dl8f))/2
let delay_lpf_3mv_us = (df3r + df3f + abs(df3r - df3f))/2
let delay_lpf_5mv_us = (df5r + df5f + abs(df5r - df5f))/2
let delay_lpf_8mv_us = (df8r + df8f + abs(df8r - df8f))/2
let delay_cross_3mv_us = (dc3r + dc3f + abs(dc3r - dc3f))/2
let delay_cross_5mv_us = (dc5r + dc5f + abs(dc5r - dc5f))/2
let delay_cross_8mv_us = (dc8r + dc8f + abs(dc8r - dc8f))/2
let kick_env_3mv_mv = (ke3r + ke3f + abs(ke3r - ke3f))/2
let kick_env_5mv_mv = (ke5r + ke5f + abs(ke5r - ke5f))/2
let kick_env_8mv_mv = (ke8r + ke8f + abs(ke8r - ke8f))/2
let kick_mean_3mv_mv = (km3r + km3f + abs(km3r - km3f))/2
let kick_mean_5mv_mv = (km5r + km5f + abs(km5r - km5f))/2
let kick_mean_8mv_mv = (km8r + km8f + abs(km8r - km8f))/2
let kick_env_mv = kemax
let kick_mean_mv = kmmax
echo "trip_hi_mv = $&trip_hi_mv"
echo "trip_lo_mv = $&trip_lo_mv"
echo "delay_lowz_3mv_rise_us = $&dl3r"
echo "delay_lowz_3mv_fall_us = $&dl3f"
echo "delay_lowz_5mv_rise_us = $&dl5r"
echo "delay_lowz_5mv_fall_us = $&dl5f"
echo "delay_lowz_8mv_rise_us = $&dl8r"
echo "delay_lowz_8mv_fall_us = $&dl8f"
echo "delay_lpf_3mv_rise_us = $&df3r"
echo "delay_lpf_3mv_fall_us = $&df3f"
echo "delay_lpf_5mv_rise_us = $&df5r"
echo "delay_lpf_5mv_fall_us = $&df5f"
echo "delay_lpf_8mv_rise_us = $&df8r"
echo "delay_lpf_8mv_fall_us = $&df8f"
echo "delay_cross_3mv_rise_us = $&dc3r"
echo "delay_cross_3mv_fall_us = $&dc3f"
echo "delay_cross_5mv_rise_us = $&dc5r"
echo "delay_cross_5mv_fall_us = $&dc5f"
echo "delay_cross_8mv_rise_us = $&dc8r"
echo "delay_cross_8mv_fall_us = $&dc8f"
echo "od_flip_3mv_rise_mv = $&od3r"
echo "od_flip_3mv_fall_mv = $&od3f"
echo "od_flip_5mv_rise_mv = $&od5r"
echo "od_flip_5mv_fall_mv = $&od5f"
echo "od_flip_8mv_rise_mv = $&od8r"
echo "od_flip_8mv_fall_mv = $&od8f"
echo "kick_env_3mv_rise_mv = $&ke3r"
echo "kick_env_3mv_fall_mv = $&ke3f"
echo "kick_env_5mv_rise_mv = $&ke5r"
echo "kick_env_5mv_fall_mv = $&ke5f"
echo "kick_env_8mv_rise_mv = $&ke8r"
echo "kick_env_8mv_fall_mv = $&ke8f"
echo "kick_mean_3mv_rise_mv = $&km3r"
echo "kick_mean_3mv_fall_mv = $&km3f"
echo "kick_mean_5mv_rise_mv = $&km5r"
echo "kick_mean_5mv_fall_mv = $&km5f"
echo "kick_mean_8mv_rise_mv = $&km8r"
echo "kick_mean_8mv_fall_mv = $&km8f"
echo "delay_lowz_3mv_us = $&delay_lowz_3mv_us"
echo "delay_lowz_5mv_us = $&delay_lowz_5mv_us"
echo "delay_lowz_8mv_us = $&delay_lowz_8mv_us"
echo "delay_lpf_3mv_us = $&delay_lpf_3mv_us"
echo "delay_lpf_5mv_us = $&delay_lpf_5mv_us"
echo "delay_lpf_8mv_us = $&delay_lpf_8mv_us"
echo "delay_cross_3mv_us = $&delay_cross_3mv_us"
echo "delay_cross_5mv_us = $&delay_cross_5mv_us"
echo "delay_cross_8mv_us = $&delay_cross_8mv_us"
echo "kick_env_mv = $&kick_env_mv"
echo "kick_mean_mv = $&kick_mean_mv"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
