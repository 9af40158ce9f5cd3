# auburn-demod datasheet

The rows and curves below come from one sign-off run, `signoff run signoff/auburn_demod.toml`, commit 19baa94, 2026-12-24 22:22 UTC, except where a curve names another; its verdict was `SIGNOFF PASS auburn_demod: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. The sheet was written from that run's `build/signoff/auburn_demod/spec/values.csv` and `table.md` by `make datasheet` (scripts/datasheet.py).

## Description

auburn-demod is a self-calibrating ASK demodulator macro for a passive RFID sensor transponder on IHP SG13G2. It turns the coil's 10 MHz carrier into Manchester chips (100 kbit/s, 5 us chips) at the 1.2 V logic level, error-free at 10% modulation depth over a 2.7 to 3.6 V rectified supply and -40 to 125 C. An NMOS peak detector gives the envelope; two RC low-pass sections give env, and a second, slower one (tau2 near 17.5 us) gives its mean, which is the decision threshold, so no supply-derived reference is needed. A comparator with cross-coupled loads (mirror ratio A = 8/7) decides with hysteresis. At start-up the calibration FSM ties the mean to the envelope, switches part of the cross fingers off (A = 6/7) and searches the 6-bit trim DAC for the comparator's trip by successive approximation; it then releases the mean and restores the hysteresis. An output buffer shifts the decision to vddl.

The analog blocks (peakdet, lpf, comparator, trimdac, outbuf) use sg13_hv MOS, rppd and rhigh resistors and cap_cmim capacitors. Each is drawn by its own Magic script, and every transistor row runs on their extracted netlists (capacitance only). The macro places the five and joins them (layout/auburn_demod.tcl); the whole-macro benches add the wiring between the blocks as capacitors read from the macro's extraction (spice/auburn_demod_wires.spice), and the macro's own row runs on its whole extracted netlist.

## Operation

After power-up, with rst_n released and the carrier unmodulated, en starts the calibration on clk. The FSM holds tie and hyst_en for 10 clocks while env and mean settle on the tied node, then turns the hysteresis off and decides the six trim bits from the MSB, four clocks a bit (set the trial bit, two clocks for the comparator, a two-flop synchroniser on cmp, keep or clear). It then releases the mean, restores the hysteresis one clock later and raises done, 35 clocks after en; the code is held until en falls. The carrier may stay unmodulated for any time after that. Once the chips start, the mean settles to the middle of the envelope with tau2 alone, over the four preamble bits (40 us). dout is 1 while the carrier is full and 0 while it is reduced by the modulation depth.

## Ports

Macro `auburn_demod` (hand-written SPICE above the five leaf cells):

| port | direction | level | function |
|---|---|---|---|
| rf_in | in | vdd | carrier input, 10 MHz; AC-coupled inside the peak detector, driven through the source impedance (1 kohm and 0.5 pF of pad in the benches) |
| dout | out | vddl | Manchester chips; 1 when the envelope is above its mean (full carrier); drives one sg13g2 standard-cell input |
| tie | in | vddl | 1: the mean is tied to the envelope (calibration) |
| hyst_en | in | vddl | 1: hysteresis on (data mode); 0: linear mode for the trim search |
| trim0 .. trim5 | in | vddl | trim DAC code, trim5 the MSB; a higher code moves the trip towards a more positive env - mean |
| ibias | in | - | 1 uA bias current into the master diode inside the comparator |
| vdd | supply | - | rectified supply, 2.7 to 3.6 V |
| vddl | supply | - | 1.2 V logic supply (+-10%) |
| vss | supply | - | ground |

Calibration FSM `cal_fsm` (SystemVerilog on the sg13g2 standard cells, vddl):

| port | direction | function |
|---|---|---|
| clk | in | calibration clock, 1 MHz |
| rst_n | in | asynchronous reset, active low: IDLE (tie = 1, hyst_en = 1, trim = 100000, done = 0) |
| en | in | 1 starts the calibration; 0 at any time returns to IDLE |
| cmp | in | the comparator's decision: the macro's dout |
| tie, hyst_en, trim[5:0] | out | to the macro's ports of the same names, through sg13g2_buf_1 cells on vddl |
| done | out | 1 once the trim code is found and held (35 clocks after en) |

## Operating conditions

| quantity | condition |
|---|---|
| vdd | 2.7 to 3.6 V (rectified supply) |
| vddl | 1.2 V +-10% |
| temperature | -40 to 125 C |
| carrier | 10 MHz sine, 0.25 to 1.2 V peak, 0 V DC, through 1 kohm and 0.5 pF of pad in the benches |
| modulation | ASK, 10% depth, 0.2 us (10-90%) edges; Manchester, 100 kbit/s; four preamble bits after calibration |
| bias | 1 uA into ibias |
| calibration clock | 1 MHz on clk, 5 ns edges |
| load on dout | one sg13g2_buf_1 input and 10 fF |

The rows are judged at three corners:

| corner | MOS | vdd (V) | temperature (C) | resistors, capacitors | vddl (V) |
|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typ, typ | 1.2 |
| slow | ss | 2.7 | -40 | wcs, wcs | 1.08 |
| fast | ff | 3.6 | 125 | bcs, bcs | 1.32 |

## Input limit

Largest carrier peak at rf_in at which no device of the peak detector sees more than 3.6 V across any two terminals: 1.93 V (at tt; 1.93 V at tt, 2.46 V at slow, 1.95 V at fast). From `make soa-sweep` (build/soa-sweep.log, written 2026-12-24 23:04 UTC): the soa_peakdet bench with the peak rising 0.1 V/us from 1.2 V.

## Electrical characteristics

Minimum and maximum are taken over every corner, carrier peak and mismatch seed that the row names; typical is the median of the row's values at tt (blank where the run has none). Source says what was simulated: extracted blocks from their drawn layouts (capacitance only), schematic blocks as drawn on their sheets.

| row | min | typ | max | unit | limit | values | source | status |
|---|---|---|---|---|---|---|---|---|
| chip_errors_typ | 0 | 0 | 0 |  | at most 0 | 2 at tt | extracted comparator, lpf, outbuf, peakdet, trimdac | met |
| chip_errors | 0 | 0 | 0 |  | at most 0 | 6 at tt, slow, fast | extracted comparator, lpf, outbuf, peakdet, trimdac | met |
| window_centre | -0.7863 | 0.1542 | 1.027 | mV | at least -3, at most 3 | 120 at tt, slow, fast | extracted comparator, outbuf, trimdac | met |
| offset_before_trim | -2.954 | -0.568 | 2.369 | mV | no limit | 120 at tt, slow, fast | extracted comparator, outbuf, trimdac | measured (stretch) |
| hysteresis | 8.988 | 10.25 | 11.61 | mV | at least 6, at most 16 | 3 at tt, slow, fast | extracted comparator, outbuf, trimdac | met |
| calibration_time | 35.5 | 35.5 | 35.5 | us | at most 40 | 6 at tt, slow, fast | extracted comparator, lpf, outbuf, peakdet, trimdac | met |
| delay | 0.7184 | 0.8084 | 0.9583 | us | at most 1.5 | 6 at tt, slow, fast | extracted comparator, lpf, outbuf, peakdet, trimdac | met |
| supply_current | 9.28 | 9.366 | 9.451 | uA | at most 16 | 2 at tt | extracted comparator, lpf, outbuf, peakdet, trimdac | met |
| model_depth_gap | 0.25 | 0.25 | 0.25 | pp | at most 1 | 1 at tt | model (real-number SV) against transistors | met |
| logic_bench_failures | 0 | 0 | 0 |  | at most 0 | 1 at tt | logic (RTL, flow) | met |
| logic_reset_unknown | 0 | 0 | 0 |  | at most 0 | 1 at tt | logic (RTL, flow) | met |
| flow_violations | 0 | 0 | 0 |  | at most 0 | 1 at tt | logic (RTL, flow) | met |
| flow_setup_slack | 9.705 | 9.705 | 9.705 | ns | at least 0 | 1 at tt | logic (RTL, flow) | met |
| flow_hold_slack | 0.1307 | 0.1307 | 0.1307 | ns | at least 0 | 1 at tt | logic (RTL, flow) | met |
| chip_errors_0v25 | 0 | 0 | 0 |  | at most 0 | 1 at tt | extracted comparator, lpf, outbuf, peakdet, trimdac | met (stretch) |
| model_ber_5pct | 0 | 0 | 0 |  | at most 0.0001 | 1 at tt | model (real-number SV) against transistors | met (stretch) |
| shifters | 0 | 0 | 0 |  | at most 0 | 3 at tt, slow, fast | extracted comparator, lpf, outbuf | met |
| shifters_hv_low | 0 |  | 0 |  | at most 0 | 1 at slow | extracted comparator, lpf, outbuf | met |
| hysteresis_mismatch | 6.721 | 10.18 | 14.42 | mV | at least 6, at most 16 | 120 at tt, slow, fast | extracted comparator, outbuf, trimdac | met |
| env_fall_slew | 0.2276 | 0.242 | 0.2578 | V/us | at least 0.2 | 3 at tt, slow, fast | extracted lpf, peakdet | met |
| soa_peakdet | 2.7 | 3.3 | 3.6 | V | at most 3.6 | 3 at tt, slow, fast | extracted lpf, peakdet | met |

What each row measures:

- chip_errors_typ: chip errors, 16 bits after calibration and preamble, 10% depth, typical.
- chip_errors: chip errors, 16 bits after calibration and preamble, 10% depth, every corner.
- window_centre: hysteresis window centre after trim, 40 mismatch seeds at each corner.
- offset_before_trim: comparator offset before trim, reported.
- hysteresis: hysteresis window width after trim, every corner.
- calibration_time: calibration done after enable, transistors with logic, every corner.
- delay: carrier envelope step to output delay, worst edge, every corner.
- supply_current: current from the 3.3 V supply, bias included, while decoding.
- model_depth_gap: model against transistors: minimum decodable depth at 0.4 V peak, absolute difference.
- logic_bench_failures: calibration FSM: failed checks in its self-checking bench.
- logic_reset_unknown: calibration FSM: outputs unknown after reset.
- flow_violations: calibration FSM through the stock flow: routing and DRC violations.
- flow_setup_slack: worst setup slack, slow and fast corners, 5% derate.
- flow_hold_slack: worst hold slack, slow and fast corners, 5% derate.
- chip_errors_0v25: chip errors at a 0.25 V carrier peak, typical.
- model_ber_5pct: model bit-error rate, 5% depth, 1.2 V peak, 2 mV rms envelope noise.
- shifters: vddl-to-vdd level shifters (lpf tie, comparator hyst_en) switched both ways: failed checks, every corner.
- shifters_hv_low: level shifters switched both ways at ss, -40 C, vdd 3.6 V, vddl 1.08 V: failed checks.
- hysteresis_mismatch: second review, case 1: hysteresis window width after trim on every one of 40 mismatch seeds at each corner.
- env_fall_slew: design review R19: envelope fall slew at 1.2 V peak after the carrier steps down (CH and C1 discharged by the peak detector's sink), every corner.
- soa_peakdet: design review R21: largest voltage across any two terminals of any peak-detector device at a steady 1.2 V peak carrier, every corner (MDET's V_gs, V_gd, V_ds printed beside it).

## Curves

### Link waveform

![link at slow, 0.4 V peak](datasheet_link.png)

The whole demodulator at the slow corner with a 0.4 V carrier peak and 10% depth: power-up, calibration with the FSM, the unmodulated idle, four preamble bits and the 16 scored bits (shaded). Run `signoff run signoff/auburn_demod.toml`, commit 19baa94, 2026-12-24 22:22 UTC; file `spec/link/slow_depth_0.1_vpk_0.4/link.dat`.

### Bit-error rate against depth (model)

![bit-error rate against depth](datasheet_ber.png)

The real-number model's bit-error rate against modulation depth, from `make model` (build/model/ber.csv, 68 records, written 2026-12-24 23:15 UTC). Points with no error are drawn at one over the bits run.

### Hysteresis and centre over mismatch

![hysteresis and centre over seeds](datasheet_mismatch.png)

The window's width and centre after trim on each mismatch seed (40 at tt, 40 at slow, 40 at fast). Run `signoff run signoff/auburn_demod.toml`, commit 19baa94, 2026-12-24 22:22 UTC.

## Layout

| block | area (um2) | its own sign-off |
|---|---|---|
| peakdet | 18315 | OPEN |
| lpf | 11604 | PASS |
| comparator | 5551 | PASS |
| trimdac | 11810 | PASS |
| outbuf | 237 | PASS |

Areas from each block's `signoff run signoff/BLOCK.toml` (build/signoff/BLOCK/report.json).

### The macro

From `signoff run signoff/auburn_demod_macro.toml`, commit 19baa94, 2026-12-24 22:59 UTC, `SIGNOFF OPEN auburn_demod_macro (not signed off): 7 passed; open: lvs; not applicable: goals`: area 89297 um2 (the sign-off's auburn_demod.area_um2).

| corner | delay, 10% step at 0.4 V peak, worse edge (us) | env - mean step when out and dout switch (mV) |
|---|---|---|
| tt | 0.901 | 0.125 |
| slow | 0.898 | 0.104 |
| fast | 0.962 | 0.117 |

Row macro_delay (at most 1.5 us, the specification's delay limit) on the whole extracted macro, bench macro_step (calibrated start: trim code 100000, hyst_en on); the step of env - mean is read against a replica macro that does not flip, as the comparator's kick bench reads it.

Port positions from the LEF abstract (build/lef/auburn_demod.lef, written by `make layout` with Magic's lef write): the macro is 377.80 x 236.36 um, origin at its lower left corner; each port is given where its shape meets the macro's edge.

| port | direction | layer | x (um) | y (um) | edge |
|---|---|---|---|---|---|
| rf_in | input | Metal5 | 0.00 | 89.80 | west |
| dout | output | Metal3 | 377.80 | 123.36 | east |
| tie | input | Metal5 | 377.80 | 24.03 | east |
| hyst_en | input | Metal5 | 377.80 | 111.13 | east |
| trim0 | input | Metal5 | 377.80 | 26.03 | east |
| trim1 | input | Metal5 | 377.80 | 27.23 | east |
| trim2 | input | Metal5 | 377.80 | 28.43 | east |
| trim3 | input | Metal5 | 377.80 | 29.63 | east |
| trim4 | input | Metal5 | 377.80 | 30.83 | east |
| trim5 | input | Metal5 | 377.80 | 32.03 | east |
| ibias | input | Metal4 | 267.08 | 236.36 | north |
| vdd | inout | Metal4 | 188.30 | 236.36 | north |
| vddl | inout | Metal4 | 191.30 | 236.36 | north |
| vss | inout | Metal4 | 185.30 | 236.36 | north |

![auburn_demod layout](auburn_demod_layout.png)

The macro as drawn by layout/auburn_demod.tcl, rendered by `make layout-png` (scripts/layout_png.py) from `make layout`; committed in 51251a4 on 2026-12-24.

![peakdet layout](peakdet_layout.png)

The peakdet as drawn by layout/peakdet.tcl, rendered by `make layout-png` (scripts/layout_png.py) from `make layout`; committed in 2649b7e on 2026-12-24.

![lpf layout](lpf_layout.png)

The lpf as drawn by layout/lpf.tcl, rendered by `make layout-png` (scripts/layout_png.py) from `make layout`; committed in 34a3138 on 2026-12-24.

![comparator layout](comparator_layout.png)

The comparator as drawn by layout/comparator.tcl, rendered by `make layout-png` (scripts/layout_png.py) from `make layout`; committed in f891f1e on 2026-12-24.

![trimdac layout](trimdac_layout.png)

The trimdac as drawn by layout/trimdac.tcl, rendered by `make layout-png` (scripts/layout_png.py) from `make layout`; committed in 4eb9dd9 on 2026-12-23.

![outbuf layout](outbuf_layout.png)

The outbuf as drawn by layout/outbuf.tcl, rendered by `make layout-png` (scripts/layout_png.py) from `make layout`; committed in 37cb971 on 2026-12-24.
