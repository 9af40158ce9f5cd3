macro_step: the macro from a calibrated start, 10% envelope steps up and down: delay, and the decision's kick on env - mean against a replica that does not flip

.param vpk_run={vpk} dep={depth}
.param fcar=10e6
* env and mean near their level at mid carrier (0.35-0.39 V at 0.4 V peak), settled while tied
.param e0={0.37 + 0.85*(vpk - 0.4)}

Vdd  vdd  0 {vdd}
Vddl vddl 0 {vddl}
Vlo  lo_s 0 0
Ibf  vdd ibf 1u
Ibr  vdd ibr 1u

* carrier: mid level while tied, then half a low chip (the preamble's mean at each step),
* the rising step at 7 us, the falling at 12 us
Vmod mod 0 pwl(0 {1-dep/2} 4.375u {1-dep/2} 4.625u {1-dep}
+ 6.875u {1-dep} 7.125u 1
+ 11.875u 1 12.125u {1-dep})
* R's carrier: a sixth of the depth higher while R is tied (its mean 3-6 mV above F's), then F's
Vmodr modr 0 pwl(0 {1-dep/3} 2.125u {1-dep/3} 2.375u {1-dep/2} 4.375u {1-dep/2} 4.625u {1-dep}
+ 6.875u {1-dep} 7.125u 1
+ 11.875u 1 12.125u {1-dep})
Bcar car 0 V = {vpk_run} * v(mod) * sin(2*pi*{fcar}*time)
Bcarr carr 0 V = {vpk_run} * v(modr) * sin(2*pi*{fcar}*time)
Rsf  car rf_f 1k
Cpf  rf_f 0 0.5p
Rsr  carr rf_r 1k
Cpr  rf_r 0 0.5p

* logic through 1 kohm: tie on to 4 us (R to 2 us), 5 ns edges; hyst_en = 1
Vtie tie_s 0 pwl(0 {vddl} 4u {vddl} 4.005u 0)
Vtir tir_s 0 pwl(0 {vddl} 2u {vddl} 2.005u 0)
Vhi  hi_s  0 {vddl}
Rtf  tie_s tief 1k
Rtr  tir_s tier 1k
Rhf  hi_s  hef 1k
Rhr  hi_s  her 1k
* F: code 100000, mid-range
R0f  lo_s t0f 1k
R1f  lo_s t1f 1k
R2f  lo_s t2f 1k
R3f  lo_s t3f 1k
R4f  lo_s t4f 1k
R5f  hi_s t5f 1k
* R: code 111111, its trip 16-22 mV up; with its higher mean, past every env - mean of the record
R0r  hi_s t0r 1k
R1r  hi_s t1r 1k
R2r  hi_s t2r 1k
R3r  hi_s t3r 1k
R4r  hi_s t4r 1k
R5r  hi_s t5r 1k

xdut rf_f dout  tief hef t0f t1f t2f t3f t4f t5f ibf vdd vddl 0 auburn_demod
xrep rf_r doutr tier her t0r t1r t2r t3r t4r t5r ibr vdd vddl 0 auburn_demod
* dout's load: one sg13g2_buf_1 input plus 10 fF
xld  dout_b  dout  vddl 0 sg13g2_buf_1
Cld  dout  0 10f
xldr doutr_b doutr vddl 0 sg13g2_buf_1
Cldr doutr 0 10f

* env 10 mV below mean at the operating point: both latches start low
.ic v(xdut.pk)={e0} v(xdut.env)={e0-0.01} v(xdut.mean)={e0} v(xdut.out)=0
.ic v(xrep.pk)={e0+0.006} v(xrep.env)={e0-0.004} v(xrep.mean)={e0+0.006} v(xrep.out)=0

.option reltol=3e-4
.save v(mod) v(modr) v(dout) v(doutr) v(xdut.env) v(xdut.mean) v(xdut.out) v(xrep.env) v(xrep.mean) v(xrep.out)
.csparam vddl_c = {vddl}

.control
set num_threads=1
let c1 = vddl_c/2
set vh = "$&c1"
tran 2n 15.5u 0 4n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata macro_step.dat v(mod) v(modr) v(dout) v(doutr) v(xdut.env) v(xdut.mean) v(xdut.out) v(xrep.env) v(xrep.mean) v(xrep.out)

* dout low before the rise, high before the fall
meas tran pre_r find v(dout) at=6.8u
meas tran pre_f find v(dout) at=11.8u
meas tran tdr when v(dout)=$vh rise=1 td=6.875u
meas tran tdf when v(dout)=$vh fall=1 td=11.875u
let delay_rise_us = (tdr - 7e-6)*1e6
let delay_fall_us = (tdf - 12e-6)*1e6
let delay_us = (delay_rise_us + delay_fall_us + abs(delay_rise_us - delay_fall_us))/2

* where the mean sits in the swing at each step (0.5: mid)
meas tran elo avg v(xdut.env) from=6.4u to=6.8u
meas tran ehi avg v(xdut.env) from=11.4u to=11.8u
meas tran mr avg v(xdut.mean) from=6.8u to=7u
meas tran mf avg v(xdut.mean) from=11.8u to=12u
let mean_pos_rise = (mr - elo)/(ehi - elo)
let mean_pos_fall = (mf - elo)/(ehi - elo)

* kick: F - R from 0.2 us before F's flip to 1 us after, against its value at the start.
* R's mean offset d decays with tau2 toward F's mean, a ramp of about 0.3 mV/us: its decay,
* one exponential through d 1.5 us before the window and at its start, is taken out
let dm = v(xrep.mean) - v(xdut.mean)
let de = v(xdut.env) - v(xrep.env)
let ta = tdr - 0.2e-6
let tb = tdr + 1e-6
let t1 = ta - 1.5e-6
let tc = ta - 0.5e-6
meas tran d1r find dm at=t1
meas tran d0r find dm at=ta
meas tran e0r find de at=ta
meas tran exr max de from=tc to=ta
meas tran enr min de from=tc to=ta
let okr = (d1r gt d0r) & (d0r gt 0)
let rr = d0r/d1r
if okr
  let kr = de - e0r + dm - d0r*exp(ln(rr)*(time - ta)/1.5e-6)
else
  let kr = de - e0r + dm - d0r
end
meas tran kxr max kr from=ta to=tb
meas tran knr min kr from=ta to=tb
let ta = tdf - 0.2e-6
let tb = tdf + 1e-6
let t1 = ta - 1.5e-6
let tc = ta - 0.5e-6
meas tran d1f find dm at=t1
meas tran d0f find dm at=ta
meas tran e0f find de at=ta
meas tran exf max de from=tc to=ta
meas tran enf min de from=tc to=ta
let okf = (d1f gt d0f) & (d0f gt 0)
let rf = d0f/d1f
if okf
  let kf = de - e0f + dm - d0f*exp(ln(rf)*(time - ta)/1.5e-6)
else
  let kf = de - e0f + dm - d0f
end
meas tran kxf max kf from=ta to=tb
meas tran knf min kf from=ta to=tb
let a = abs(kxr)
let b = abs(knr)
let kick_rise_mv = (a + b + abs(a - b))/2*1e3
let a = abs(kxf)
let b = abs(knf)
let kick_fall_mv = (a + b + abs(a - b))/2*1e3
let kick_mv = (kick_rise_mv + kick_fall_mv + abs(kick_rise_mv - kick_fall_mv))/2
let replica_mean_mv = d0r*1e3
* replica residual: largest |env F - env R| over the 0.5 us before each window
let a = (abs(exr) + abs(enr) + abs(abs(exr) - abs(enr)))/2
let b = (abs(exf) + abs(enf) + abs(abs(exf) - abs(enf)))/2
let replica_env_mv = (a + b + abs(a - b))/2*1e3

* replica's dout crossings of vddl/2 over the whole record
let above = v(doutr) gt $vh
let n = length(above)
let a0 = above[0,n-2]
let a1 = above[1,n-1]
let replica_flips = mean(abs(a1 - a0))*(n - 1)

let ok = (pre_r lt $vh) & (pre_f gt $vh)
if ok
  echo "delay_rise_us = $&delay_rise_us"
  echo "delay_fall_us = $&delay_fall_us"
  echo "delay_us = $&delay_us"
else
  echo "macro_step: dout not low before the rising step or not high before the falling"
end
echo "mean_pos_rise = $&mean_pos_rise"
echo "mean_pos_fall = $&mean_pos_fall"
echo "replica_flips = $&replica_flips"
echo "replica_mean_mv = $&replica_mean_mv"
echo "replica_env_mv = $&replica_env_mv"
if ok & okr & okf & (replica_flips eq 0)
  echo "kick_rise_mv = $&kick_rise_mv"
  echo "kick_fall_mv = $&kick_fall_mv"
  echo "kick_mv = $&kick_mv"
else
  echo "macro_step: no kick figure (F did not step, the replica flipped, or its mean offset did not decay)"
end
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
