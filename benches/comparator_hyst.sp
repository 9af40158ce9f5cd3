comparator_hyst: hysteresis width of the comparator alone on slow ramps, with its real loads

.option method=gear reltol=1e-4
.param cm=0.8

* supplies; bias 1 uA into the master diode
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vsupb vbs 0 {vdd}
ib vbs ibias 1u

xcmp inp inn out tp tn hyst_en ibias vbn vdd vddl 0 comparator

* out loaded as in the macro: outbuf, its output on one stdcell input and 10 fF
xob out dout vdd vddl 0 outbuf
xld ldx dout vddl 0 sg13g2_buf_1
cld dout 0 10f

* the pair drains (ports dp, dn; nets tp, tn here) loaded by the trim DAC at mid code (100000),
* with the drawn DAC's wiring
* (build/extracted/trimdac.spice, 2026-12-23: tp 6.7 fF, tn 9.8 fF)
xdac tp tn t0 t1 t2 t3 t4 t5 vbn vdd vddl 0 trimdac
vt5 t5 0 {vddl}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
cwtp tp 0 6.7f
cwtn tn 0 9.8f

* hysteresis on; inputs from ideal sources, inp ramped about inn
vhe hyst_en 0 {vddl}
vinn inn 0 {cm}
vinp inp 0 dc {cm-20m} pwl(0 {cm-20m} 1 {cm-20m} 2 {cm-20m} 3 {cm-20m} 4 {cm-20m} 5 {cm-20m} 6 {cm-20m} 7 {cm-20m} 8 {cm-20m} 9 {cm-20m} 10 {cm-20m} 11 {cm-20m} 12 {cm-20m} 13 {cm-20m})

.nodeset v(xcmp.tn)=0.8 v(xcmp.tp)=0.1 v(xcmp.hyst_hv)={vdd} v(xcmp.hyst_hvb)=0 v(out)=0 v(dout)=0 v(ibias)=0.85 v(vbn)=0.85
.save v(inp) v(inn) v(out) v(dout) v(xcmp.tp) v(xcmp.tn)
.csparam cm_c = {cm}
.csparam vddl_c = {vddl}

.control
let c0 = cm_c
let c1 = vddl_c/2
set cmv = "$&c0"
set vh = "$&c1"
let lo = c0 - 0.02
let hi = c0 + 0.02
set slo = "$&lo"
set shi = "$&hi"
* coarse: -20 -> +20 -> -20 mV at 2 mV/us
let pv = vector(28)
let pv[0] = 0
let pv[1] = $slo
let pv[2] = 2e-6
let pv[3] = $slo
let pv[4] = 22e-6
let pv[5] = $shi
let pv[6] = 24e-6
let pv[7] = $shi
let pv[8] = 44e-6
let pv[9] = $slo
let j = 10
while j < 28
  let pv[j] = pv[j-2] + 1e-6
  let pv[j+1] = pv[j-1]
  let j = j + 2
end
alter @vinp[pwl] = pv
tran 20n 46u 0 100n
let vdif = v(inp) - v(inn)
meas tran c_tup when v(dout)=$vh cross=1
meas tran c_tdn when v(dout)=$vh cross=2
meas tran c_up find vdif at=c_tup
meas tran c_dn find vdif at=c_tdn
set s_cup = "$&c_up"
set s_cdn = "$&c_dn"
* fine: 0.05 mV/us from 3 mV before each coarse trip to 1 mV past it, 2 mV/us elsewhere
let u1 = $cmv + $s_cup - 0.003
let u2 = $cmv + $s_cup + 0.001
let w1 = $cmv + $s_cdn + 0.003
let w2 = $cmv + $s_cdn - 0.001
let pv = vector(28)
let pv[0] = 0
let pv[1] = $slo
let pv[2] = 2e-6
let pv[3] = $slo
let pv[4] = pv[2] + (u1 - $slo)/2e3
let pv[5] = u1
let pv[6] = pv[4] + (u2 - u1)/50
let pv[7] = u2
let pv[8] = pv[6] + ($shi - u2)/2e3
let pv[9] = $shi
let pv[10] = pv[8] + 2e-6
let pv[11] = $shi
let pv[12] = pv[10] + ($shi - w1)/2e3
let pv[13] = w1
let pv[14] = pv[12] + (w1 - w2)/50
let pv[15] = w2
let pv[16] = pv[14] + (w2 - $slo)/2e3
let pv[17] = $slo
let j = 18
while j < 28
  let pv[j] = pv[j-2] + 1e-6
  let pv[j+1] = pv[j-1]
  let j = j + 2
end
let tend = pv[16] + 1e-6
set stend = "$&tend"
alter @vinp[pwl] = pv
tran 50n $stend 0 200n
let vdif = v(inp) - v(inn)
meas tran tup when v(dout)=$vh cross=1
meas tran tdn when v(dout)=$vh cross=2
meas tran vup find vdif at=tup
meas tran vdn find vdif at=tdn
let hyst_mv = abs(vup - vdn) * 1000
let centre_mv = (vup + vdn) / 2 * 1000
let coarse_hyst_mv = abs($s_cup - $s_cdn) * 1000
print hyst_mv centre_mv coarse_hyst_mv
wrdata comparator_hyst.txt vdif v(out) v(dout)
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
