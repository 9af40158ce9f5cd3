outbuf_delay: outbuf alone, in driven with the comparator's output edge: delay to dout, crowbar, supply current, largest voltage across a device

.option method=gear reltol=1e-4

* slews at vdd/2 of the comparator's out loaded by the drawn outbuf, comparator_step at tt,
* 2 mV beyond the trip (the slowest of its steps: 57 V/us rising, 46 V/us falling)
.param srr=57e6 srf=46e6
.param cload=10f

* outbuf's supplies apart from the load cell's
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vsupld vddld 0 {vddl}

* in: a linear ramp at the comparator's slew, through the stage's output resistance
vin ins 0 dc 0 pulse(0 {vdd} 1u {vdd/srr} {vdd/srf} 1.5u 4u)
rin ins in 1k
xob in dout vdd vddl 0 outbuf
xld ldx dout vddld 0 sg13g2_buf_1
cld dout 0 {cload}

.save all
.csparam vdd_c = {vdd}
.csparam vddl_c = {vddl}

.control
set num_threads=1
let c1 = vdd_c/2
let c2 = vddl_c/2
set vh = "$&c1"
set vl = "$&c2"
set svdd = "$&vdd_c"

tran 0.2n 5u 0 2n
* every node, for the post's device-by-device check against 3.6 V (scripts/soa.py)
set wr_singlescale
set wr_vecnames
wrdata outbuf_delay.dat all
meas tran tr_in when v(in)=$vh rise=1
meas tran tr_out when v(dout)=$vl rise=1
meas tran tf_in when v(in)=$vh fall=1
meas tran tf_out when v(dout)=$vl fall=1
meas tran ilo avg i(vsup) from=0.5u to=0.95u
meas tran illo avg i(vsupl) from=0.5u to=0.95u
meas tran ihi avg i(vsup) from=2u to=2.5u
meas tran ilhi avg i(vsupl) from=2u to=2.5u
let delay_rise_us = (tr_out - tr_in)*1e6
let delay_fall_us = (tf_out - tf_in)*1e6
let delay_us = (delay_rise_us + delay_fall_us + abs(delay_rise_us - delay_fall_us))/2
let idd_lo_ua = -(ilo + illo)*1e6
let idd_hi_ua = -(ihi + ilhi)*1e6
let idd_ua = (idd_lo_ua + idd_hi_ua + abs(idd_lo_ua - idd_hi_ua))/2
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"
echo "delay_us = $&delay_us"
echo "idd_lo_ua = $&idd_lo_ua"
echo "idd_hi_ua = $&idd_hi_ua"
echo "idd_ua = $&idd_ua"

* first stage's threshold: in where o1 crosses vdd/2, on a DC sweep of the input
dc vin 0 $svdd 1m
let ivdd = -i(vsup)
let ivddl = -i(vsupl)
meas dc vth when v(xob.o1)=$vh fall=1
meas dc crowbar find ivdd at=vth
meas dc crowbar_l find ivddl at=vth
meas dc crowbar_pk max ivdd
wrdata outbuf_dc.dat v(xob.o1) v(dout) ivdd ivddl
let vth_v = vth
let crowbar_ua = crowbar*1e6
let crowbar_vddl_ua = crowbar_l*1e6
let crowbar_max_ua = crowbar_pk*1e6
echo "vth_v = $&vth_v"
echo "crowbar_ua = $&crowbar_ua"
echo "crowbar_vddl_ua = $&crowbar_vddl_ua"
echo "crowbar_max_ua = $&crowbar_max_ua"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
