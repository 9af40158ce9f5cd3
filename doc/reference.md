# auburn-demod reference manual

auburn-demod is a self-calibrating ASK demodulator macro on IHP SG13G2. A 10 MHz carrier enters
at `rf_in`; Manchester chips leave at `dout` on the 1.2 V logic supply. A peak detector gives the
envelope, two RC sections give `env` and its slow mean `mean`, and a hysteresis comparator
decides `env > mean`. The mean is the envelope's own threshold, so no supply-derived reference is
needed. At start-up the calibration FSM ties the mean to the envelope, turns the hysteresis off
and nulls the comparator's offset with a 6-bit trim DAC.

## Macro ports

The macro `auburn_demod` (spice/auburn_demod.spice) is hand-written SPICE above the five leaf
cells, which are xschem schematics netlisted by `make netlist`. The FSM sits outside the macro;
its outputs reach these ports through the kit's sg13g2 buffer cells on vddl.

| port | direction | function |
|---|---|---|
| rf_in | in | carrier, AC-coupled inside peakdet; the bench drives it through Rs = 1 kohm and 0.5 pF of pad |
| dout | out | Manchester chips at vddl level; 1 when env > mean (full carrier) |
| tie | in | 1: mean tied to env (calibration); vddl level |
| hyst_en | in | 1: hysteresis on (data mode); 0: A near 6/7, linear mode for the trim search |
| trim0..trim5 | in | trim DAC code, trim5 the MSB; a higher code moves the trip toward more positive env - mean |
| ibias | in | 1 uA bias current into the master diode in the comparator; vbn is shared from there |
| vdd | supply | rectified supply, 2.7-3.6 V |
| vddl | supply | 1.2 V logic supply |
| vss | supply | ground |

## Calibration FSM

`cal_fsm` (rtl/cal_fsm.sv) trims the comparator's offset once after `en` rises: a
successive-approximation search over the 6-bit trim DAC on the 1 MHz calibration clock, in the
kit's 1.2 V standard cells on vddl. Every output is a flop output, with no gate between a flop and
a pin.

### Ports

| port | dir | meaning |
|---|---|---|
| clk | in | calibration clock, 1 MHz |
| rst_n | in | asynchronous reset, active low: IDLE at once |
| en | in | calibration enable, from the tag's logic on the same clock (no synchroniser) |
| cmp | in | the comparator's decision (outbuf's `dout`), asynchronous to clk: two-flop synchroniser |
| tie | out | 1: the lpf's tie switch joins n1 and mean |
| hyst_en | out | 1: the comparator's switched cross fingers on (A > 1, hysteresis) |
| trim[5:0] | out | trim DAC code, 100000 = mid scale |
| done | out | 1: calibration finished, code held |

### States and outputs

| state | tie | hyst_en | trim | done | stays | next |
|---|---|---|---|---|---|---|
| IDLE (reset) | 1 | 1 | 100000 | 0 | while `en` = 0 | SETTLE on the first edge that sees `en` = 1 |
| SETTLE | 1 | 1 | 100000 | 0 | 10 clocks | SAR |
| SAR | 1 | 0 | decided bits, trial bit set | 0 | 6 bits x 4 clocks | RESTORE |
| RESTORE | 0 | 0 | final code | 0 | 1 clock | DONE |
| DONE | 0 | 1 | final code | 1 | until `en` = 0 | IDLE |

`en` = 0 at any clock edge returns to IDLE with IDLE's outputs on that edge; `rst_n` = 0 does so
at once. In SETTLE, env and mean settle on the tied node while the hysteresis stays on, so the
comparator's output rests at a rail and outbuf draws no crowbar current. RESTORE releases mean
(tie = 0) one clock before the hysteresis returns.

### The search

Each bit, from bit 5 to bit 0, takes four clocks; edge e0 is the edge that sets its trial bit:

| edge | action |
|---|---|
| e0 | trial bit set (for bit 5, the mid code 100000 already set in SETTLE) |
| e0 to e2 | two clocks for the comparator and outbuf to settle on the trial code |
| e2 | first synchroniser flop samples `cmp` |
| e3 | second synchroniser flop |
| e4 | keep the bit if the synchronised `cmp` = 1, else clear it; the same edge sets the next trial bit (e4 is the next bit's e0) |

Keep/clear polarity, from the architecture's convention: `dout` = 1 when inp - inn lies above the
comparator's trip, and a higher trim code moves the trip toward more positive inp - inn. While
tied, inp - inn = 0, so `cmp` = 1 says that the trip lies below 0 and the code must rise: the bit
is kept. The search ends on the highest code whose trip still lies below 0, within 1 LSB of the
code whose trip lies nearest 0.

### Timing

Counted in clock edges from edge 0, the first rising edge of clk that sees `en` = 1:

| edge | event |
|---|---|
| 0 | IDLE -> SETTLE |
| 10 | SETTLE -> SAR: hyst_en = 0, trial 100000 (e0 of bit 5) |
| 10 + 4k | e0 of bit 5 - k (k = 0 .. 5); bit 5 - k decided at 14 + 4k |
| 34 | bit 0 decided: tie = 0, RESTORE |
| 35 | hyst_en = 1, done = 1, DONE |

`done` rises 35 clocks after edge 0: 35 us at 1 MHz (calibration row 40 us, en to done). The
comparator's answer to a trial code must settle within the two clocks from e0 to e2, less the
synchroniser's setup time.

### Co-simulation wrapper

`cal_fsm_cosim` (rtl/cal_fsm_cosim.sv) gives ngspice's d_cosim (Icarus, `simulation="ivlng"`) one
input vector and one output vector. The Icarus shim maps a vector big-endian, the first node of
the d_cosim instance to the most significant bit: `ins = {cmp, en, rst_n, clk}`, `outs = {done,
trim[5:0], hyst_en, tie}`. Its time unit of 1 ns only sets how finely Icarus follows ngspice's
time; the FSM has no delays of its own. The subcircuit `cal_fsm_io` (spice/cal_fsm_io.spice)
places it between adc and dac bridges at vddl/2 and drives every output through one sg13g2_buf_1
on vddl.

Its bridges:

| bridge | setting | reason |
|---|---|---|
| adc_bridge | one threshold at vddl/2, 50 ps | a slow edge never passes an unknown to Icarus, where 0 -> x would count as a clock edge |
| d_cosim | 0.3 ns | clock-to-output of a kit flip-flop, order of magnitude |
| dac_bridge | 0 / vddl, 0.3 ns edges | a flip-flop's output slew into one buf_1 input (the XSPICE default is 1 ns) |

### Verification

| test | what it checks | command |
|---|---|---|
| fsm_bench | cal_fsm around a model of the comparator and trim DAC (model/trim_loop.sv): every output against its expected state at every clock, offsets over the trim range, `en` dropped in every state, reset in mid-search, done 35 clocks after edge 0, final code within 1 LSB | `make fsm-bench` |
| fsm_reset | every flop unknown at start; outputs unknown after reset | `make fsm-reset` |
| fsm_flow | the stock ORFS flow on ihp-sg13g2 at 1 MHz, corners slow and fast, 5% derate: violations, worst setup and hold slack | `make fsm-flow` |

## Benches

Every bench feeds its signals through a source impedance with real edges and loads each block
with its next stage. Logic inputs come at vddl level through 1 kohm with 5 ns edges; the 1 MHz
calibration clock likewise. dout is loaded by one sg13g2_buf_1 input and 10 fF. Figures are
printed as `name = value`. A failed measure leaves its name undefined and the line that uses it
errors, which voids the run.

### link (row chip_errors, delay, supply_current)

The whole macro with the FSM. The record: vdd and vddl ramp up in 1 us, reset is released at
1.5 us, en rises at 2 us, and calibration runs while the carrier is unmodulated; done comes by
40 us and the carrier stays unmodulated for more than 20 us after it, as a reader may leave it.
Manchester chips start at t0 = 64 us: 4 preamble bits (1111), then 16 scored bits
1001 1011 0001 0110 (bit 1 = chips H L, bit 0 = chips L H), so that runs of two chips occur in
both senses. A chip lasts 5 us (100 kbit/s); H is the full carrier, L is (1 - depth) of it. Each
modulation edge is a 0.25 us linear ramp (0.2 us 10-90%) centred on its chip boundary.

scripts/score_link.py reads link.dat and link_pattern.txt from the run folder:

| figure | definition |
|---|---|
| chip_errors | scored chips that do not hold their value (above vddl/2 for H, below for L) from 1.5 us after their boundary to the next |
| delay_us | from each scored boundary with a level change to dout's 50% crossing in the matching sense; the worse of rise and fall; an edge not followed within its chip counts as one chip time |
| idd_ua | mean vdd current over the scored chips, bias included |
| first_high_frac | env - mean at the end of the first scored high chip, as a fraction of the half swing |

Chip boundaries are the source's modulation 50% points: where the level changes, the crossing of
v(mod) through 1 - depth/2; inside a run of two chips, the nominal boundary t0 + k x 5 us.

### calib (row calibration_time)

The whole macro with the FSM from power-up, carrier unmodulated at peak {vpk}.

| figure | definition |
|---|---|
| done_us | en to done |
| code | trim code held after done (agrees with the trim bench's within 1 LSB) |
| idd_cal_ua, idd_cal_peak_ua | mean and peak vdd current from en to done |
| env_settle_mv | env at the first SAR trial against env at done (0.5 us means) |
| tie_diff_mv | env - mean in the 0.5 us before the SAR starts |
| tie_diff_b5_mv .. tie_diff_b0_mv | env - mean that the SAR decides on: 0.2 us means ending 10 ns before each decision clock |
| tie_diff_max_mv | the largest magnitude of the six (within 0.25 LSB) |

### trim (rows window_centre, offset_before_trim, hysteresis, hysteresis_mismatch)

A command bench (scripts/trim_bench.py) on the comparator, the trim DAC and the output buffer. inp
and inn hang on one source at 0.6 V through the lpf's output resistances in calibration (env
560 kohm with 0.12 pF, mean 102 kohm with 3 pF); the differential input comes from two PWL
sources in series, +vd/2 and -vd/2. cal_fsm runs through d_cosim with its cmp on dout. Each
control pin is joined either to the FSM's buffer (FSM run) or to a forcing source (forced runs).
Every deck of a sample holds the same circuit, so every run draws the same mismatch.

| run | what it does |
|---|---|
| A, FSM | en at 2 us, calibration at vd = 0; the code is read 1 us after done |
| B, coarse | up and down ramps at 2 mV/us at the FSM's code (hysteresis on) and at code 100000 (hysteresis off); reltol 1e-3, as it only places runs C and D |
| C, fine | at the FSM's code, hysteresis on: 0.05 mV/us from 5 mV before each coarse trip to 2.5 mV past it, 2 mV/us elsewhere; a second pass on the first one's trips if the rate check fails |
| D, DC | forward and backward DC sweeps (5 uV steps) in linear mode at code 100000, over 1 mV either side of the coarse centre (once more over the coarse trips and 1 mV beyond if a sweep finds no trip): offset_mv and cal_window_mv, 0 when no latch is left |
| S, static | at the nominal seed, a bisection of the code holding vd = 0; static_code is within 1 LSB of the FSM's |

Runs C, D and S use gear at reltol 1e-4, run A at 3e-4 (the link's); the largest step is 1 us on the fine ramps of C
(vd is piecewise linear, so its value at dout's crossing is exact) and 250 ns elsewhere.

| figure | definition |
|---|---|
| offset_mv | linear-mode trip at code 100000, before trim: the centre of the two DC sweeps' trips |
| code | the FSM's code after done |
| centre_mv, hyst_mv | centre and width of the window at that code, hysteresis on |
| trip_hi_mv, trip_lo_mv | its rising and falling trips |
| cal_window_mv | linear-mode window from the DC sweeps; dc_passes, the sweeps' spans tried |
| coarse_lag_hyst_mv, coarse_lag_lin_mv | how far each coarse trip lay outside the fine (hysteresis) or DC (linear) one |
| done_us | en to done in run A |
| fine_rate_mv_us, fine_passes | the largest input rate within 2 mV of a measured fine trip (0.05 mV/us wanted), and the passes |
| sim_retries, cpu_s | runs repeated with a smaller step, and ngspice CPU time |

scripts/ramp.py reads the trips of the ramp benches: a trip is the input at which dout crosses
vddl/2, interpolated between the two samples around the crossing. dout rises on the way up and
falls on the way down (dout = 1 when inp - inn lies above the trip); a rise while the input falls,
or the reverse, is a swapped sign or edge and an error. trip_hi is the rising trip, trip_lo the
falling one, the centre their mean and the width their difference.

### comparator_step (design review R1, R2, R5)

The comparator, the trim DAC at code 100000 and the output buffer. inp sees 50 kohm with 2 pF
(near the lpf's R1-C1 output), inn 100 kohm with 100 pF from a DC source at the common mode;
these are stand-ins for the lpf, not the lpf. The bias comes from its own vdd source, so
idd_cmp_ua counts the three cells alone.

| part | settings | figures |
|---|---|---|
| A | hysteresis on, ramps at 0.1 mV/us near each trip | hyst_mv, centre_mv |
| B | hysteresis off, DC sweeps up then down in 40 uV steps; a lone point whose dout differs from both neighbours is replaced and counted | cal_window_mv (0 wanted), trip_cal_mv, cal_dc_glitches |
| D | hysteresis on, steps through 1 kohm with 10 ns edges from 5 mV beyond the opposite trip to 2, 4, 10 mV beyond the trip | delay_2mv_us, delay_4mv_us, delay_10mv_us (the worse of rise and fall, step 50% to dout 50%) |
| - | quiet stretches of D | idd_cmp_ua, the worse of dout low and high |

### comparator_kick (design review R15)

Three copies of the comparator, the DAC and the output buffer, at a common mode of 0.45 V (env at
0.4 V peak). L: the inputs through 1 kohm, as comparator_step D. F: inp = env and inn = mean of an
lpf fed at pk, so the steps reach the comparator through the lpf's own R and C. R: the same as F
with the code out of reach, so it never flips: the no-kick reference. Steps of 3, 5 and 8 mV
beyond each trip.

| figure | definition |
|---|---|
| delay_lowz_Nmv_us | L's delay at N mV |
| delay_lpf_Nmv_us | F's delay from the step at pk |
| delay_cross_Nmv_us | from R's env - mean crossing the trip to F's dout |
| kick_env_mv, kick_mean_mv | the largest difference of F's env (mean) from R's after a flip |

### macro_step (signoff/auburn_demod_macro.toml, row macro_delay)

Two whole macros, F and a replica R, each its full extraction with peakdet's isolbox
(build/extracted/auburn_demod_iso.spice), on carriers from one 10 MHz source through their own
1 kohm and 0.5 pF, 0.4 V peak; bias 1 uA each, logic at vddl through 1 kohm, dout on one
sg13g2_buf_1 input and 10 fF. F starts calibrated: code 100000 forced on trim0..5, hyst_en = 1,
pk, env, mean and out by .ic near their level at mid carrier, tie held on for 4 us at the carrier
between its two levels, then released; half a low chip, the 10% envelope step up at 7 us and
down at 12 us (0.2 us edges), so that the mean is near the middle of the swing before each step as
in the preamble. R has code 111111 and is tied until 2 us at a carrier a third of the depth below
full, so its mean stays 3-6 mV above F's and its comparator never flips; from 4.6 us its carrier
is F's. 15.5 us, trapezoidal, reltol 3e-4, 4 ns steps at most.

| figure | definition |
|---|---|
| delay_rise_us, delay_fall_us, delay_us | from the carrier step's 50% point to F's dout at vddl/2, each edge; the worse (row macro_delay) |
| kick_rise_mv, kick_fall_mv, kick_mv | the largest change of (env - mean) of F less R's, from 0.2 us before F's dout flip to 1 us after, against its value at the start, R's decaying mean offset taken out as one exponential through two points before the window; the worse edge |
| replica_env_mv, replica_mean_mv, replica_flips | R's env within that of F over the 0.5 us before each window; R's mean above F's; R's dout crossings (must be 0, or no kick is printed) |
| mean_pos_rise, mean_pos_fall | F's mean in the swing before each step (0.5 the middle) |

### comparator_hyst (signoff/comparator.toml)

The comparator alone with its real loads: outbuf with one stdcell input and 10 fF on out, the
trim DAC at mid code on the pair's drains. Hysteresis on; inp ramps about inn: coarse at 2 mV/us,
then 0.05 mV/us near each trip. Prints hyst_mv and centre_mv. The comparator, the DAC, outbuf and
the stdcell load are all cells of signoff/comparator.toml, so each is its extraction.

### outbuf_delay (signoff/outbuf.toml)

outbuf alone, its input driven by a ramp at the comparator's slews at vdd/2 (57 V/us rising,
46 V/us falling, from a comparator_step run at tt 2 mV beyond the trip) through 1 kohm, dout on
one sg13g2_buf_1 input and 10 fF, outbuf's supplies apart from the load's. Prints delay_rise_us
and delay_fall_us (input at vdd/2 to dout at vddl/2) and delay_us, the worse; the first stage's
trip vth_v from a DC sweep of the input, the crowbar current at it (crowbar_ua) and its largest
over the sweep (crowbar_max_ua); the resting supply current idd_ua. Every node is written, and
scripts/soa.py (--cell outbuf --data outbuf_delay.dat) prints soa_max_v, the largest voltage
across any two terminals of any outbuf device over the record (row outbuf_soa).

### trimdac_dnl (signoff/trimdac.toml)

The DAC's output current (tp less tn) over its 64 codes, with tp and tn held at the voltage of
the comparator pair's drains (a replica: half the tail less the DAC's half scale through a
cascode into the load diodes). Prints dnl_min_lsb, dnl_max_lsb, inl_max_lsb, lsb_na, and the
replica's voltages.

### lpf_tau2 (signoff/lpf.toml)

The lpf alone with the tie open from the start (tie at 0 V, supplies steady, every node at 0.45 V
from the operating point), env and mean loaded by the comparator's input gates (58 fF each). pk
steps from 0.45 to 0.55 V at 1 us in 10 ns. tau2_us is fitted to the tail of env - mean, 11 and
31 us after the step (R2's distributed substrate capacitance bends the first microseconds);
env_step_mv is env's step 5 us after it. The record is 36 us.

### peakdet (row env_fall_slew; design review R10, R19)

The peak detector with the lpf attached. Its bias is a copy of the comparator's master diode
(sg13_hv_nmos w=1u l=4u) fed by 1 uA from its own copy of vdd, so idd_pd_ua counts the peak
detector alone. The carrier, a 10 MHz sine at 0 V DC, amplitude vpk times the factor on node
mod, comes through Rs = 1 kohm and 0.5 pF of pad. env and mean carry the comparator's input
gates and the wire to them (58 fF each, the top level's estimate). One run for each peak amplitude, 0.25, 0.4 and 1.2 V:

| time | event | figures |
|---|---|---|
| 0-1 us | supplies ramp up; tie = 1 (vddl through 1 kohm, 5 ns edges) | |
| 8 us | tie released | |
| 25.8-26.8 us | steady | env_cm_*_v, ripple_*_mv (10 MHz on env, peak to peak), idd_*_ua; startup_*_us: the last time env lay more than 1 mV from its steady value |
| 27 us | carrier down by 10% (0.19 us 10-90% edge) | gain_* = d(env) / d(carrier peak), from env at 29.5-30 us |
| 32 us | carrier down to 30% of vpk | fall_slew_v_per_us (1.2 V): env's drop from 0.5 to 1.5 us after the step's 50% point (each end a 0.1 us mean, one carrier cycle), over that 1 us |

The fixed window makes a weak sink read a slew, never a failed measure, and a fall that ends
early reads low, never high. The modulation ramps start off the carrier's negative peaks (a ramp
starting on one stopped ngspice with a too-small time step). ripple_mv, idd_pd_ua and
startup_us are the worst of the three amplitudes.

### soa_peakdet (row soa_peakdet; design review R21)

The peak detector with the lpf attached at a steady 1.2 V peak carrier (10 MHz through Rs = 1 kohm
and 0.5 pF of pad), env and mean loaded by 58 fF each, every node saved. pk, the lpf and the mean
start at 0.9 of the peak by .ic; the record is 4 us, read from 1 us. scripts/soa.py takes every
device of the peak detector's subcircuit from the run's netlist (the kit's transistors,
resistors, MIM capacitors and the isolbox; an extraction's plain R and C lines are wiring, not
devices, and are counted as left out) and prints the largest voltage across any two of its
terminals, soa_max_v, with the device and the pair; MDET's largest |V_gs|, |V_gd| and |V_ds|
(the drain of an nmos is its channel end at the higher mean voltage, since an extraction names
the two ends in either order). A terminal on a node the run did not save is an error.
`make soa-sweep` runs the same deck with the peak rising 0.1 V/us from 1.2 V at 2 us over 16 us
and prints the largest peak at which every device stays within 3.6 V (vpk_max_soa_v).

### peakdet_gain (signoff/peakdet.toml)

The peak detector alone at 0.4 V peak, into copies of the lpf's passives (R1A C1A, R1B C1B to env,
R2 C2 to mean, tie open) and 58 fF on env and mean. Two runs from the same .ic start: the carrier
steady, and the carrier down by 10% at 8 us (a 0.24 us ramp off the carrier's peaks). gain_0v4 is
the difference of env between them at 11-12 us over the 40 mV step; env_cm_0v4_v is env at 7-8 us.

### lpf (design review R3, R9, R18)

Two lpf instances share the supplies and the tie input: xlpf is driven by the peak detector
itself (its attack, output resistance and 10 MHz sag are the real ones) from a 0.4 V peak
carrier; xlpf2 by a stiff 10 ns step source at pk, for the filter's own time constants. env and
mean carry the comparator's input gates and the wire to them (58 fF each).

| time | event | figures |
|---|---|---|
| 0-10 us | power-up, tie = 1 | |
| 10 us | steps up with tie = 1 (carrier +10%, xlpf2 +40 mV) | settle_tie_us (env and mean within 1 mV of final), tau_tie_us (R1 (C1 + C2)) |
| 20 us | tie released, steps up again | tau1_us (env's 63% time), tau2_us (tail of env - mean, 30-50 us), residual_pct (env - mean 40 us after release, % of the step) |
| 62 us | tie set again | env and mean meet within 1 mV by 66 us |

tie_ok is 1 when all hold on both instances, with tie_hv above 0.9 vdd when tied and below
0.1 vdd when released. Suffix _pd marks xlpf's figures.

### shifters (rows shifters, shifters_hv_low)

The lpf's tie shifter and the comparator's hyst_en shifter switched 1 -> 0 -> 1 -> 0, 6 us a
phase, with pk a stepped source. Checks: tied, env and mean within 2 mV of each other 3.7 us
after a 100 mV step; released, mean lags env by more than 20 mV 2 us after a step; the shifted
hyst_en node above 0.9 vdd when 1 and below 0.1 vdd when 0. Prints each check's figure and
shifter_failures. The row shifters_hv_low runs it at ss, -40 C with vdd raised to 3.6 V and
vddl at 1.08 V, where the shifter's NMOS has the least overdrive against the PMOS.

## Standard cells

sg13g2_buf_1, the FSM's output drivers and dout's load, is a cell of every configuration that
loads it, with the kit's library layout (sg13g2_stdcell.gds), so that the sign-off extracts it
with the five leaves; no deck includes the kit's netlist itself.

## Layout

All five blocks are drawn by one Magic Tcl script each (layout/peakdet.tcl, layout/lpf.tcl,
layout/comparator.tcl, layout/trimdac.tcl, layout/outbuf.tcl), run by `make layout` as `magic -dnull -noconsole -rcfile
$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/CELL.tcl`; the drawing lands in
build/layout (or $LAYOUT_DIR) and `signoff extract` extracts it. Each places the kit's devices from
Magic's sg13g2 generators in rows, each device in its own guard ring, rings abutted, except the
comparator's load row: its 32 fingers are ringless, with one minimum gate contact each, inside one
shared guard ring. Straight metal2 stubs go up from drain, gate and source, and down from the ring,
to metal3 tracks in the channels between rows; metal4 spines join a net's tracks across channels
(on the left; tp and tn rise at the cascodes' drains, out and pm at the drains of M5_0 and M6_0).
In the load row tp runs on a metal3 track just above the drain pads and tn on the top track of the
channel above, 2.9 um away; the gates of each block of side-by-side fingers on one node share a
metal2 strap with one riser. No router and no generator library is used.

| cell | matching |
|---|---|
| comparator | input pair as an ABBA row with a dummy at each end, gates taken down, away from the pair's drains above; the cascodes in the same row; the 30 load and cross fingers interdigitated in one row in one guard ring, fingers gated by the same node side by side (the 5 gaps between tp- and tn-gated fingers widened), the right half mirroring the left with tp and tn exchanged: M10/M20 centroids at the row's centre, M3/M4 within 0.06 um, equal second moments, a dummy at each end |
| trimdac | the 63 units, the fixed unit and 18 reference diodes in one 4 x 21 array of point-symmetric pairs, bit 0 at the centre, dummies around; tp and tn as one pair of equal metal3 tracks |
| peakdet | MDET, its cascode MC and the diodes MD1, MD2 in one isolated p-well on pk (an nBuLay under an nwell ring on vdd, the p-well painted inside), MR beside it outside the well, turned alike; CC at the rf_in edge, its bottom plate the port in on metal5 at the cell's edge; g's tracks and spine on the outside, one empty track from vss, so that no high-impedance net (ks, rep, vc, dd) takes the carrier; RKS as six 169 um rhigh bars in series, RB one bar with its g end at the spine |
| lpf | one row of 112 rppd bars (R2's ten segments of ten 100 um bars, R1A two, R1B ten), joined in a serpentine at their heads; C2, C1A and C1B over the bars with their vss bottom plates between; mean and env each between vss tracks, away from pk and from the shifter's nets; MT and its shifter at the far side from C2 |

The lpf is 99.0 x 117.2 um (11604 um2). All its ports are metal3 tracks ending at the cell's
right edge, top to bottom mean, env, pk, tie, vdd, vddl, with vss on the track above mean and on
the shields; pk, env and mean leave on the side of the shifter. Its wiring adds 44 fF to mean
(C2 is sized for it) and 10 fF to env, which lengthens tau1 by about 6%.

The whole-macro configurations (signoff/auburn_demod.toml, corners/*.toml) take the lpf's
extraction with its 112 rppd bars joined into the sheet's segments (build/extracted/
lpf_joined.spice, written by `make layout` through scripts/join_bars.py): series bars of one
model, width and body, through nodes that touch nothing else, become one device of at most ten
bars (R2's ten 1000 um segments, R1A and R1B one each); each inner node's capacitance goes to
the device's ends in proportion to its place along it, and the bars' body nodes keep their
capacitance, held by 1e12 ohm to ground (the sign-off's extraction writes 1e15 ohm, which leaves
ngspice's matrix ill-conditioned). Each bar is an instance of the kit's r3_cmc model; the 112,
with their 1e15 ohm keepers, had tripled the link's run time. signoff/lpf.toml judges
the full extraction. tau2 on the lpf_tau2 bench, full against joined: 17.486 / 20.692 /
14.675 us against 17.433 / 20.632 / 14.630 us at tt / slow / fast (`signoff sim
signoff/lpf.toml tau2 --corner tt,slow,fast` and the same with the joined netlist, 2026-12-24).

The peak detector's drawing is 181.6 x 98.7 um (layout script's print; `signoff run
signoff/peakdet.toml` gives peakdet.area_um2 = 17687, 2026-12-24, commit 3e794ae), most of its
width the 169 um rhigh bars. Magic extracts no isolbox, so `make layout` writes
build/extracted/peakdet_iso.spice from Magic's own flat extraction (scripts/magic_extract.tcl)
and scripts/iso_netlist.py, which adds the isolbox sized from the drawn well (l = 23.1 um, w = 16.78 um, the nwell ring's
outer sizes; terminals pk, vdd, vss as on the sheet) and stops if no NMOS of the extraction has
its body on pk. In that netlist MDET, MC, MD1 and MD2 have their bodies on pk; signoff/peakdet.toml and signoff/auburn_demod.toml take that netlist as peakdet's
extracted one.

The macro (layout/auburn_demod.tcl) places the five drawn cells as subcells, each untouched, and
joins them with straight stripes: peakdet in the south-west corner with rf_in alone on the west
edge; the lpf above it, their port faces aligned so that pk climbs one channel; the comparator
and the trim DAC turned by Magic's 90v east of the lpf's ports, the comparator's inputs facing
the lpf, its load nodes facing the DAC's tp and tn; outbuf east of the comparator; dout, tie,
hyst_en and trim0..5 on the east edge; ibias, vdd, vddl and vss on the north edge. env and mean run
between vss tracks from the lpf to the comparator; dp and dn as one pair of equal length; vbn on
its own wire; out and hyst_en leave the comparator on metal5 over vss strips; rails 2 um wide. The
script writes the LEF abstract (build/lef/auburn_demod.lef, Magic's `lef write -hide`). Magic's
flat extraction of the macro with peakdet's isolbox added and the lpf's bars joined into devices
of at most ten bars (scripts/iso_netlist.py --names magic --bars 10) is the macro's extracted
netlist (build/extracted/auburn_demod_iso.spice); `signoff extract signoff/auburn_demod_macro.toml
auburn_demod` matches it against the hierarchical schematic (the five sheets and the level above).

The level above (spice/auburn_demod.spice) holds connectivity only. The benches that build the
macro from its blocks' own extractions (link, calib, the model bench) connect the subcircuit
auburn_demod_wires of spice/auburn_demod_wires.spice to the macro instance xdut, its ports the
macro's followed by xdut's top-level nets (pk, vbn, env, mean, out, dp, dn). scripts/wire_caps.py
writes it in `make layout` (`make wires` copies it into spice/): each capacitor is the macro's
extracted capacitance between two top-level nets less the same in the five blocks' extractions
as the benches take them (lpf's with its bars joined), the blocks' ports mapped through the
instance lines; capacitance from a top-level net to a net inside a block goes to vss, between two
supplies it is left out, below 0.05 fF it is dropped. signoff/auburn_demod_macro.toml holds the
committed file equal to the one just built ([[rebuilt]]).

## Diagnostics outside CI

scripts/force_window.py copies a comparator netlist with a voltage source in series with the
gates of the switched cross fingers (found by drain and gate net, so schematic and extracted
netlists alike). They are off while the FSM calibrates, so the trim loop cannot null the shift;
`make diag-window` uses it to put the window at the widest mismatch seed's trips.
scripts/layout_png.py renders build/extracted/CELL.gds into doc/CELL_layout.png.
