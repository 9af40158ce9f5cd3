link: the whole demodulator, transistors with the calibration FSM, 10% ASK, 4 preamble + 16 scored bits

.param vpk_run={vpk} dep={depth}
.param fcar=10e6

* ---- supplies: power-up ramps, 1 uA bias from the bench (drawn from vdd: counted in idd)
Vdd  vdd  0 pwl(0 0 1u {vdd})
Vddl vddl 0 pwl(0 0 1u {vddl})
Ibias vdd ibias pwl(0 0 1u 1u)

* ---- carrier: envelope factor on node mod (1 or 1 - depth), sine through Rs and the pad
Vmod mod 0 pwl(0 1
+ 68.875u 1 69.125u {1-dep}
+ 73.875u {1-dep} 74.125u 1
+ 78.875u 1 79.125u {1-dep}
+ 83.875u {1-dep} 84.125u 1
+ 88.875u 1 89.125u {1-dep}
+ 93.875u {1-dep} 94.125u 1
+ 98.875u 1 99.125u {1-dep}
+ 103.875u {1-dep} 104.125u 1
+ 108.875u 1 109.125u {1-dep}
+ 118.875u {1-dep} 119.125u 1
+ 123.875u 1 124.125u {1-dep}
+ 128.875u {1-dep} 129.125u 1
+ 138.875u 1 139.125u {1-dep}
+ 143.875u {1-dep} 144.125u 1
+ 148.875u 1 149.125u {1-dep}
+ 158.875u {1-dep} 159.125u 1
+ 168.875u 1 169.125u {1-dep}
+ 173.875u {1-dep} 174.125u 1
+ 178.875u 1 179.125u {1-dep}
+ 188.875u {1-dep} 189.125u 1
+ 193.875u 1 194.125u {1-dep}
+ 198.875u {1-dep} 199.125u 1
+ 203.875u 1 204.125u {1-dep}
+ 208.875u {1-dep} 209.125u 1
+ 218.875u 1 219.125u {1-dep}
+ 228.875u {1-dep} 229.125u 1
+ 238.875u 1 239.125u {1-dep}
+ 243.875u {1-dep} 244.125u 1
+ 248.875u 1 249.125u {1-dep}
+ 258.875u {1-dep} 259.125u 1)
Bcar car 0 V = {vpk_run} * v(mod) * sin(2*pi*{fcar}*time)
Rs   car rf_in 1k
Cpad rf_in 0 0.5p

* ---- logic inputs through 1 kohm with 5 ns edges: 1 MHz calibration clock, reset, enable
Vclk  clk_s  0 pulse(0 {vddl} 1.5u 5n 5n 495n 1u)
Rclk  clk_s  clk 1k
Vrst  rst_s  0 pwl(0 0 1.5u 0 1.505u {vddl})
Rrst  rst_s  rst_n 1k
Ven   en_s   0 pwl(0 0 2u 0 2.005u {vddl})
Ren   en_s   en 1k

* ---- the macro and its calibration FSM (d_cosim, outputs through sg13g2_buf_1 on vddl)
.include spice/auburn_demod.spice
.include spice/auburn_demod_wires.spice
.include spice/cal_fsm_io.spice
xdut rf_in dout tie hyst_en trim0 trim1 trim2 trim3 trim4 trim5 ibias vdd vddl 0 auburn_demod
* the wiring between the blocks, from the macro's extraction
xwires rf_in dout tie hyst_en trim0 trim1 trim2 trim3 trim4 trim5 ibias vdd vddl 0 xdut.pk xdut.vbn xdut.env xdut.mean xdut.out xdut.dp xdut.dn auburn_demod_wires
xfsm clk rst_n en dout tie hyst_en trim0 trim1 trim2 trim3 trim4 trim5 done vddl 0 cal_fsm_io
* dout's load: one sg13g2_buf_1 input plus 10 fF (architecture, "Benches and rows")
xld  dout_b dout vddl 0 sg13g2_buf_1
Cld  dout 0 10f

* Integration: trapezoidal, reltol 3e-4 (the block benches use gear at 1e-4), for the link run
* time (R7). CPU for the first 90 us at tt on one core: 0.4 V peak, gear 1e-4 214 s, gear 3e-4
* 131 s; 1.2 V peak, gear 3e-4 180 s, trap 3e-4 117 s. Each step kept the calibration code and
* done time; trap 3e-4 against gear 3e-4: dout edges within 2 ns, mean within 0.3 mV in 0.5 us
* averages (design notes: link run time).
.option reltol=3e-4
.save v(mod) v(dout) i(vdd) v(xdut.env) v(xdut.mean) v(done) v(vddl)
.tran 2n 265u 0 4n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata link.dat v(mod) v(dout) i(vdd) v(xdut.env) v(xdut.mean) v(done) v(vddl)
echo "t0_us 64" > link_pattern.txt
echo "tchip_us 5" >> link_pattern.txt
echo "preamble_chips 8" >> link_pattern.txt
echo "chips HLHLHLHLHLLHLHHLHLLHHLHLLHLHLHHLLHHLHLLH" >> link_pattern.txt
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
