calib: start-up calibration of the whole demodulator with its FSM, unmodulated carrier, from power-up

.param vpk_run={vpk}

Vdd  vdd  0 pwl(0 0 1u {vdd})
Vddl vddl 0 pwl(0 0 1u {vddl})
Ibias vdd ibias pwl(0 0 1u 1u)

Bcar car 0 V = {vpk_run} * sin(2*pi*10e6*time)
Rs   car rf_in 1k
Cpad rf_in 0 0.5p

Vclk  clk_s  0 pulse(0 {vddl} 1.5u 5n 5n 495n 1u)
Rclk  clk_s  clk 1k
Vrst  rst_s  0 pwl(0 0 1.5u 0 1.505u {vddl})
Rrst  rst_s  rst_n 1k
Ven   en_s   0 pwl(0 0 2u 0 2.005u {vddl})
Ren   en_s   en 1k

.include spice/auburn_demod.spice
.include spice/auburn_demod_wires.spice
.include spice/cal_fsm_io.spice
xdut rf_in dout tie hyst_en trim0 trim1 trim2 trim3 trim4 trim5 ibias vdd vddl 0 auburn_demod
* the wiring between the blocks, from the macro's extraction
xwires rf_in dout tie hyst_en trim0 trim1 trim2 trim3 trim4 trim5 ibias vdd vddl 0 xdut.pk xdut.vbn xdut.env xdut.mean xdut.out xdut.dp xdut.dn auburn_demod_wires
xfsm clk rst_n en dout tie hyst_en trim0 trim1 trim2 trim3 trim4 trim5 done vddl 0 cal_fsm_io
xld  dout_b dout vddl 0 sg13g2_buf_1
Cld  dout 0 10f

.option method=gear reltol=1e-4
.save v(done) v(hyst_en) v(tie) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(vddl)
+ i(vdd) v(xdut.env) v(xdut.mean) v(dout)
.tran 2n 46u 0 4n

.control
run
let half = v(vddl)[length(v(vddl)) - 1] / 2
meas tran t_done when v(done)=$&half rise=1
meas tran t_sar  when v(hyst_en)=$&half fall=1
let t_code = t_done + 1e-6
meas tran vb0 find v(trim0) at=$&t_code
meas tran vb1 find v(trim1) at=$&t_code
meas tran vb2 find v(trim2) at=$&t_code
meas tran vb3 find v(trim3) at=$&t_code
meas tran vb4 find v(trim4) at=$&t_code
meas tran vb5 find v(trim5) at=$&t_code
meas tran qcal integ i(vdd) from=2e-6 to=$&t_done
meas tran ipk min i(vdd) from=2e-6 to=$&t_done
let t_sar0 = t_sar - 0.5e-6
let t_fin0 = t_done - 1e-6
let t_fin1 = t_done - 0.5e-6
meas tran env_sar avg v(xdut.env) from=$&t_sar0 to=$&t_sar
meas tran mean_sar avg v(xdut.mean) from=$&t_sar0 to=$&t_sar
meas tran env_fin avg v(xdut.env) from=$&t_fin0 to=$&t_fin1
let done_us = (t_done - 2e-6) * 1e6
let code = (vb0 gt half) + 2 * (vb1 gt half) + 4 * (vb2 gt half) + 8 * (vb3 gt half) + 16 * (vb4 gt half) + 32 * (vb5 gt half)
let idd_cal_ua = -qcal / (t_done - 2e-6) * 1e6
let idd_cal_peak_ua = -ipk * 1e6
let env_settle_mv = abs(env_sar - env_fin) * 1e3
let tie_diff_mv = (env_sar - mean_sar) * 1e3
echo "done_us = $&done_us"
echo "code = $&code"
echo "idd_cal_ua = $&idd_cal_ua"
echo "idd_cal_peak_ua = $&idd_cal_peak_ua"
echo "env_settle_mv = $&env_settle_mv"
echo "tie_diff_mv = $&tie_diff_mv"

* ---- what the SAR sees: env - mean before each decision clock
* e0 of bit 5 is the clock edge that drops hyst_en (clock edges at 1.5 us + n us)
set wr_singlescale
set wr_vecnames
wrdata calib.dat v(xdut.env) v(xdut.mean) v(hyst_en) v(tie) v(done)
let dem = v(xdut.env) - v(xdut.mean)
let e0 = 1.5e-6 + floor((t_sar - 1.5e-6) / 1e-6 + 1e-3) * 1e-6
let td1 = e0 + 2e-6 - 10e-9
let td0 = td1 - 0.2e-6
meas tran d5 avg dem from=$&td0 to=$&td1
let tie_diff_b5_mv = d5 * 1e3
echo "tie_diff_b5_mv = $&tie_diff_b5_mv"
let td1 = e0 + 6e-6 - 10e-9
let td0 = td1 - 0.2e-6
meas tran d4 avg dem from=$&td0 to=$&td1
let tie_diff_b4_mv = d4 * 1e3
echo "tie_diff_b4_mv = $&tie_diff_b4_mv"
let td1 = e0 + 10e-6 - 10e-9
let td0 = td1 - 0.2e-6
meas tran d3 avg dem from=$&td0 to=$&td1
let tie_diff_b3_mv = d3 * 1e3
echo "tie_diff_b3_mv = $&tie_diff_b3_mv"
let td1 = e0 + 14e-6 - 10e-9
let td0 = td1 - 0.2e-6
meas tran d2 avg dem from=$&td0 to=$&td1
let tie_diff_b2_mv = d2 * 1e3
echo "tie_diff_b2_mv = $&tie_diff_b2_mv"
let td1 = e0 + 18e-6 - 10e-9
let td0 = td1 - 0.2e-6
meas tran d1 avg dem from=$&td0 to=$&td1
let tie_diff_b1_mv = d1 * 1e3
echo "tie_diff_b1_mv = $&tie_diff_b1_mv"
let td1 = e0 + 22e-6 - 10e-9
let td0 = td1 - 0.2e-6
meas tran d0 avg dem from=$&td0 to=$&td1
let tie_diff_b0_mv = d0 * 1e3
echo "tie_diff_b0_mv = $&tie_diff_b0_mv"
* largest magnitude: max(a, b) = (a + b + |a - b|) / 2
let worst = abs(d5)
let worst = (worst + abs(d4) + abs(worst - abs(d4))) / 2
let worst = (worst + abs(d3) + abs(worst - abs(d3))) / 2
let worst = (worst + abs(d2) + abs(worst - abs(d2))) / 2
let worst = (worst + abs(d1) + abs(worst - abs(d1))) / 2
let worst = (worst + abs(d0) + abs(worst - abs(d0))) / 2
let tie_diff_max_mv = worst * 1e3
echo "tie_diff_max_mv = $&tie_diff_max_mv"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
