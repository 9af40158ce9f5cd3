comparator_step: comparator + trimdac + outbuf: hysteresis, calibration-mode window, step delay, current

.option method=gear reltol=1e-4
.param cm=0.8

* supplies: the cells' vdd apart from the bias source; the load cell on its own vddl
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vsupb vbs 0 {vdd}
vsupld vddld 0 {vddl}
ib vbs ibias 1u

xcmp inp inn out tp tn hyst_en ibias vbn vdd vddl 0 comparator
xdac tp tn t0 t1 t2 t3 t4 t5 vbn vdd vddl 0 trimdac
xob out dout vdd vddl 0 outbuf
xld ldx dout vddld 0 sg13g2_buf_1
cld dout 0 10f

* trim code 100000 and hyst_en, vddl level through 1 kohm
vt5 t5s 0 {vddl}
rt5 t5s t5 1k
vt4 t4s 0 0
rt4 t4s t4 1k
vt3 t3s 0 0
rt3 t3s t3 1k
vt2 t2s 0 0
rt2 t2s t2 1k
vt1 t1s 0 0
rt1 t1s t1 1k
vt0 t0s 0 0
rt0 t0s t0 1k
vhe hes 0 {vddl}
rhe hes hyst_en 1k

* inputs: env stand-in (its PWL is rewritten by the control section) and mean stand-in
* 50 points: every alter of this PWL writes exactly 100 values (a length change corrupts ngspice's memory)
vinp inps 0 dc {cm-25m} pwl(0 {cm-25m} 1 {cm-25m} 2 {cm-25m} 3 {cm-25m} 4 {cm-25m} 5 {cm-25m} 6 {cm-25m} 7 {cm-25m} 8 {cm-25m} 9 {cm-25m} 10 {cm-25m} 11 {cm-25m} 12 {cm-25m} 13 {cm-25m} 14 {cm-25m} 15 {cm-25m} 16 {cm-25m} 17 {cm-25m} 18 {cm-25m} 19 {cm-25m} 20 {cm-25m} 21 {cm-25m} 22 {cm-25m} 23 {cm-25m} 24 {cm-25m} 25 {cm-25m} 26 {cm-25m} 27 {cm-25m} 28 {cm-25m} 29 {cm-25m} 30 {cm-25m} 31 {cm-25m} 32 {cm-25m} 33 {cm-25m} 34 {cm-25m} 35 {cm-25m} 36 {cm-25m} 37 {cm-25m} 38 {cm-25m} 39 {cm-25m} 40 {cm-25m} 41 {cm-25m} 42 {cm-25m} 43 {cm-25m} 44 {cm-25m} 45 {cm-25m} 46 {cm-25m} 47 {cm-25m} 48 {cm-25m} 49 {cm-25m})
rinp inps inp 50k
cinp inp 0 2p
vinn inns 0 {cm}
rinn inns inn 100k
cinn inn 0 100p

* first guesses for the operating points (the two latches: hysteresis pair and hyst_en shifter);
* a failed operating point would silently become a transient one and leave the latches metastable
.nodeset v(inn)={cm} v(xcmp.tn)=0.8 v(xcmp.tp)=0.1 v(xcmp.hyst_hv)={vdd} v(xcmp.hyst_hvb)=0 v(out)=0 v(dout)=0

.save v(inps) v(inp) v(inn) v(out) v(dout) v(xcmp.tp) v(xcmp.tn) v(vddl) i(vsup)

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

* ---------------- A: hysteresis mode, transient ramps
* A1, coarse: -25 -> +25 -> -25 mV at 2 mV/us; its trips lie late by about 1 mV (delay x rate).
* A2, fine: 0.1 mV/us from 4 mV before each coarse trip to 1 mV past it, 5 mV/us elsewhere.
* Trips are read on the source's value minus inn, not on the inp node: the flip kicks inp through
* the stand-in's 50 kohm by about 0.6 mV just as dout crosses (seen at tt and slow).
* (DC sweeps were tried first: at slow, Newton left the low branch 3 mV before its fold, and a
* sweep started inside the window began metastable.)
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
while j < 100
  let pv[j] = pv[j-2] + 1e-6
  let pv[j+1] = pv[j-1]
  let j = j + 2
end
alter @vinp[pwl] = pv
tran 20n 56u 0 100n
let vdif = v(inps) - v(inn)
meas tran ca_tup when v(dout)=$vh rise=1
meas tran ca_tdn when v(dout)=$vh fall=1
meas tran ca_up find vdif at=ca_tup
meas tran ca_dn find vdif at=ca_tdn
set s_cup = "$&ca_up"
set s_cdn = "$&ca_dn"
wrdata tran_coarse.txt vdif v(out) v(dout)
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
let pv[6] = pv[4] + (u2 - u1)/100
let pv[7] = u2
let pv[8] = pv[6] + (u2 - w1)/5e3
let pv[9] = w1
let pv[10] = pv[8] + (w1 - w2)/100
let pv[11] = w2
let pv[12] = pv[10] + (w2 - $slo)/5e3
let pv[13] = $slo
let pv[14] = pv[12] + 1e-6
let pv[15] = $slo
let j = 16
while j < 100
  let pv[j] = pv[j-2] + 1e-6
  let pv[j+1] = pv[j-1]
  let j = j + 2
end
alter @vinp[pwl] = pv
let tend = pv[14]
set stend = "$&tend"
tran 20n $stend 0 100n
let vdif = v(inps) - v(inn)
meas tran a_tup when v(dout)=$vh rise=1
meas tran a_tdn when v(dout)=$vh fall=1
meas tran a_up find vdif at=a_tup
meas tran a_dn find vdif at=a_tdn
wrdata tran_fine.txt vdif v(out) v(dout) v(xcmp.tp) v(xcmp.tn)
let x1 = $cmv + a_up
let x2 = $cmv + a_dn
set s_up = "$&x1"
set s_dn = "$&x2"

* ---------------- B: calibration mode (hyst_en = 0), DC sweeps up and down, coarse then fine
* With A_cal < 1 the circuit has one operating point at each input, so a DC sweep is exact here
* and carries no ramp lag; a bistable circuit would show a window (or a failed fine sweep).
* A lone DC point whose dout differs from both neighbours is replaced by its neighbour before the
* trip is read, and counted in cal_dc_glitches: at slow one DC point of the cascoded pair converged
* falsely (tn at 0 V, tail 0.18 V low, at one input only) and read as a crossing 9 mV early.
alter vhe dc = 0
set sng = 0
dc vinp $slo $shi 2e-4
let dd = v(dout)
let nd = length(dd)
let ng = $sng
let i = 1
while i lt nd - 1
  let g1 = abs(dd[i] - dd[i-1])
  let g2 = abs(dd[i] - dd[i+1])
  if g1 gt $vh
    if g2 gt $vh
      let dd[i] = dd[i-1]
      let ng = ng + 1
    end
  end
  let i = i + 1
end
set sng = "$&ng"
meas dc cb_up when dd=$vh rise=1
set s_bup = "$&cb_up"
dc vinp $shi $slo -2e-4
let dd = v(dout)
let nd = length(dd)
let ng = $sng
let i = 1
while i lt nd - 1
  let g1 = abs(dd[i] - dd[i-1])
  let g2 = abs(dd[i] - dd[i+1])
  if g1 gt $vh
    if g2 gt $vh
      let dd[i] = dd[i-1]
      let ng = ng + 1
    end
  end
  let i = i + 1
end
set sng = "$&ng"
meas dc cb_dn when dd=$vh fall=1
set s_bdn = "$&cb_dn"
let x2 = $s_bup + 0.5e-3
let x4 = $s_bdn - 0.5e-3
set sx2 = "$&x2"
set sx4 = "$&x4"
dc vinp $slo $sx2 4e-5
let dd = v(dout)
let nd = length(dd)
let ng = $sng
let i = 1
while i lt nd - 1
  let g1 = abs(dd[i] - dd[i-1])
  let g2 = abs(dd[i] - dd[i+1])
  if g1 gt $vh
    if g2 gt $vh
      let dd[i] = dd[i-1]
      let ng = ng + 1
    end
  end
  let i = i + 1
end
set sng = "$&ng"
meas dc b_up when dd=$vh rise=1
wrdata dc_cal_up.txt v(dout) v(out) v(xcmp.tp) v(xcmp.tn)
set s_bup = "$&b_up"
dc vinp $shi $sx4 -4e-5
let dd = v(dout)
let nd = length(dd)
let ng = $sng
let i = 1
while i lt nd - 1
  let g1 = abs(dd[i] - dd[i-1])
  let g2 = abs(dd[i] - dd[i+1])
  if g1 gt $vh
    if g2 gt $vh
      let dd[i] = dd[i-1]
      let ng = ng + 1
    end
  end
  let i = i + 1
end
set sng = "$&ng"
meas dc b_dn when dd=$vh fall=1
wrdata dc_cal_dn.txt v(dout) v(out) v(xcmp.tp) v(xcmp.tn)
set s_bdn = "$&b_dn"
alter vhe dc = $vl

* ---------------- D: hysteresis mode, steps 2, 4, 10 mV beyond each trip
alter rinp = 1k
let pv = vector(100)
let pv[0] = 0
let pv[1] = $slo
let pv[2] = 1.5e-6
let pv[3] = $slo
let od = vector(3)
let od[0] = 0.002
let od[1] = 0.004
let od[2] = 0.010
let k = 0
let j = 4
let t = 3e-6
while k < 3
  let pv[j] = t
  let pv[j+1] = $s_dn - 0.005
  let pv[j+2] = t + 10n
  let pv[j+3] = $s_up + od[k]
  let pv[j+4] = t + 5e-6
  let pv[j+5] = $s_up + od[k]
  let pv[j+6] = t + 5e-6 + 10n
  let pv[j+7] = $s_up + 0.005
  let pv[j+8] = t + 7e-6
  let pv[j+9] = $s_up + 0.005
  let pv[j+10] = t + 7e-6 + 10n
  let pv[j+11] = $s_dn - od[k]
  let pv[j+12] = t + 12e-6
  let pv[j+13] = $s_dn - od[k]
  let pv[j+14] = t + 12e-6 + 10n
  let pv[j+15] = $s_dn - 0.005
  let j = j + 16
  let t = t + 14e-6
  let k = k + 1
end
* pad the unused tail of the vector with later, constant points
while j < 100
  let pv[j] = pv[j-2] + 1e-6
  let pv[j+1] = pv[j-1]
  let j = j + 2
end
alter @vinp[pwl] = pv
tran 5n 45u 0 20n
wrdata tran_step.txt v(inp) v(out) v(dout) v(xcmp.tp) v(xcmp.tn) i(vsup)
meas tran dr2 trig at=3.005u targ v(dout) val=$vh td=3u rise=1
meas tran df2 trig at=10.005u targ v(dout) val=$vh td=10u fall=1
meas tran dr4 trig at=17.005u targ v(dout) val=$vh td=17u rise=1
meas tran df4 trig at=24.005u targ v(dout) val=$vh td=24u fall=1
meas tran dr10 trig at=31.005u targ v(dout) val=$vh td=31u rise=1
meas tran df10 trig at=38.005u targ v(dout) val=$vh td=38u fall=1
meas tran ilo avg i(vsup) from=1.5u to=2.9u
meas tran ihi avg i(vsup) from=6u to=7.9u
let ilo_ua = -ilo*1e6
let ihi_ua = -ihi*1e6
let idd_cmp_ua = (ilo_ua + ihi_ua + abs(ilo_ua - ihi_ua))/2
let dr2 = dr2*1e6
let df2 = df2*1e6
let dr4 = dr4*1e6
let df4 = df4*1e6
let dr10 = dr10*1e6
let df10 = df10*1e6
let delay_2mv_us = (dr2 + df2 + abs(dr2 - df2))/2
let delay_4mv_us = (dr4 + df4 + abs(dr4 - df4))/2
let delay_10mv_us = (dr10 + df10 + abs(dr10 - df10))/2
let trip_hi_mv = ($s_up - $cmv)*1000
let trip_lo_mv = ($s_dn - $cmv)*1000
let cal_up_mv = ($s_bup - $cmv)*1000
let cal_dn_mv = ($s_bdn - $cmv)*1000
let hyst_mv = trip_hi_mv - trip_lo_mv
let centre_mv = (trip_hi_mv + trip_lo_mv)/2
let cal_window_mv = cal_up_mv - cal_dn_mv
let trip_cal_mv = (cal_up_mv + cal_dn_mv)/2
echo "trip_hi_mv = $&trip_hi_mv"
echo "trip_lo_mv = $&trip_lo_mv"
echo "hyst_mv = $&hyst_mv"
echo "centre_mv = $&centre_mv"
echo "cal_up_mv = $&cal_up_mv"
echo "cal_dn_mv = $&cal_dn_mv"
echo "cal_window_mv = $&cal_window_mv"
echo "trip_cal_mv = $&trip_cal_mv"
echo "cal_dc_glitches = $sng"
echo "delay_2mv_rise_us = $&dr2"
echo "delay_2mv_fall_us = $&df2"
echo "delay_2mv_us = $&delay_2mv_us"
echo "delay_4mv_rise_us = $&dr4"
echo "delay_4mv_fall_us = $&df4"
echo "delay_4mv_us = $&delay_4mv_us"
echo "delay_10mv_rise_us = $&dr10"
echo "delay_10mv_fall_us = $&df10"
echo "delay_10mv_us = $&delay_10mv_us"
echo "idd_cmp_lo_ua = $&ilo_ua"
echo "idd_cmp_hi_ua = $&ihi_ua"
echo "idd_cmp_ua = $&idd_cmp_ua"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
