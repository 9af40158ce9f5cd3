* auburn_demod: self-calibrating ASK demodulator macro, the level above the five leaf cells.
* Hand-written SPICE. The leaves (peakdet, lpf, comparator, trimdac, outbuf) are xschem schematics,
* netlisted by `make netlist`. The calibration FSM (cal_fsm) sits outside the macro: the benches
* join it through d_cosim (spice/cal_fsm_io.spice), and its outputs reach these ports through the
* kit's sg13g2 buffer cells on vddl.
*
* rf_in    carrier input (AC-coupled inside peakdet); the bench drives it through Rs and the pad
* dout     Manchester chips at vddl level; dout = 1 when env > mean (full carrier)
* tie      1: the mean is tied to the envelope (calibration); vddl logic level
* hyst_en  1: hysteresis on (data mode); 0: A near 0.8, linear mode for the trim search
* trim0..5 trim DAC code, trim5 the MSB; a higher code moves the trip toward more positive env - mean
* ibias    1 uA bias current from the bench into the master diode (in comparator); vbn is shared
* vdd      rectified supply 2.7-3.6 V; vddl 1.2 V logic supply; vss ground
.subckt auburn_demod rf_in dout tie hyst_en trim0 trim1 trim2 trim3 trim4 trim5 ibias vdd vddl vss
xpd   rf_in pk vbn vdd vss peakdet
xlpf  pk env mean tie vdd vddl vss lpf
xcmp  env mean out dp dn hyst_en ibias vbn vdd vddl vss comparator
xdac  dp dn trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vddl vss trimdac
xob   out dout vdd vddl vss outbuf
* Estimated wire loads of the nets between the blocks (not kit devices: routing estimates,
* about 0.1 fF/um of metal 2 over an assumed run; removed once the level above is drawn).
cw_pk   pk   vss 5f
cw_env  env  vss 8f
cw_mean mean vss 8f
cw_out  out  vss 5f
cw_vbn  vbn  vss 10f
.ends auburn_demod
