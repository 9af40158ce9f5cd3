# auburn-demod

auburn-demod is a self-calibrating ASK demodulator macro for a passive RFID sensor transponder on
IHP SG13G2. It turns the coil's 10 MHz carrier into clean Manchester chips (100 kbit/s, 5 us
chips) at the 1.2 V logic level, error-free at 10% modulation depth over a 2.7-3.6 V rectified
supply and -40 to 125 C. The envelope is low-pass filtered a second time (tau2 near 17.5 us) to
form its own threshold, so no supply-derived reference is needed; the decision is made by a
comparator whose hysteresis comes from cross-coupled loads with mirror ratio A = 8/7, and whose
offset a start-up SAR calibration trims out while part of the cross fingers is switched off
(A_cal = 6/7). The comparator's PMOS pair is cascoded, which keeps its flips off env and mean,
and the trim DAC sinks at the pair's drains (the cascodes' sources), away from the load nodes.

```
 vdd 2.7-3.6 V                                                                 vddl 1.2 V
  |  (bench: Rs 1k, Cpad 0.5p)                                                     |
 rf_in -|[ peakdet ]- pk -|[ lpf: R1A-C1A -> n1 -> R1B-C1B -> env ]- env -|+[ comparator ]- out -|[ outbuf ]- dout
        | Cc, Rb, Mdet in |[       n1 -> R2 (5 Mohm) - C2 -> mean ]- mean-|-[ + trimdac  ]      | 3.3 V -> 1.2 V
        | isolated p-well |   tie switch n1-mean (gate shifted to vdd)    |   ^hyst_en ^trim0..5
        \____ vbn ________________________________________ vbn ___________ ibias (1 uA from the bench)
                               ^tie                     ^hyst_en  ^trim0..5                       |
                               +------------------------+---------+-------- cal_fsm (SV, sg13g2 cells on vddl)
                                                              clk 1 MHz, en, rst_n -> done;  cmp = dout
```

Blocks (one xschem schematic each, sg13_hv MOS, rppd, rhigh and cap_cmim of the kit): `peakdet`,
`lpf`, `comparator`, `trimdac`, `outbuf` in `xschem/`; the level above, `auburn_demod`, is
hand-written SPICE in `spice/`; the calibration FSM `cal_fsm` is SystemVerilog in `rtl/`, run in
ngspice through d_cosim (Icarus) with the kit's sg13g2_buf_1 cells as its output drivers. All five
blocks are drawn, one Magic Tcl script each in `layout/` (the kit's devices from Magic's sg13g2
generators, in rows, joined by straight metal stripes); `make layout` draws and extracts them,
and every transistor row runs on their extracted netlists (capacitance only), with the kit's
sg13g2_buf_1 extracted from its library layout. The macro is assembled in Magic too
(`layout/auburn_demod.tcl`: the five drawn cells placed and joined by straight stripes, rf_in and
peakdet on the west edge, the logic ports and outbuf on the east), with its LEF abstract
(build/lef/auburn_demod.lef, Magic's lef write). The level above in `spice/` holds connectivity
only; the whole-macro benches add the wiring between the blocks from
`spice/auburn_demod_wires.spice`, generated from the macro's extraction (`make wires`,
scripts/wire_caps.py), and the macro's own row runs on its whole extracted netlist.
Drawings: doc/auburn_demod_layout.png, doc/peakdet_layout.png, doc/lpf_layout.png,
doc/comparator_layout.png, doc/trimdac_layout.png, doc/outbuf_layout.png (scripts/layout_png.py,
`make layout-png`).

## Results

Five blocks from their extracted layouts, the wiring between them from the macro's extraction;
10% depth. Every figure below comes from the CI run `HOME=$(mktemp -d) bash .ci/run` on a clean
clone of commit 19baa94 beside a copy of shared/ (8 cores, nothing else running, 2026-12-24
22:21-23:02 UTC, exit 0, 2432 s), at the corners tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C) and
fast (ff, 3.6 V, 125 C). Its verdicts: SIGNOFF PASS for signoff/auburn_demod.toml,
comparator.toml, lpf.toml, outbuf.toml and trimdac.toml; SIGNOFF OPEN for auburn_demod_macro.toml
and peakdet.toml (each on its lvs alone, refused by the sign-off for the isolbox: pending, tool).
No row was printed as met on the schematic. The rows and limits are the specification's, except
env_fall_slew, soa_peakdet, shifters and macro_delay (the project's own; macro_delay has the
specification's delay limit). The datasheet (doc/datasheet.md) is written from the same run.

| row (limit) | from | tt | slow | fast |
|---|---|---|---|---|
| chip_errors at 0.4 / 1.2 V peak (0) | link, transistors | 0 / 0 | 0 / 0 | 0 / 0 |
| delay at 0.4 / 1.2 V, worst edge (< 1.5 us) | link | 0.898 / 0.718 | 0.899 / 0.747 | 0.958 / 0.734 |
| supply_current at 0.4 / 1.2 V (< 16 uA, tt) | link | 9.28 / 9.45 | | |
| chip_errors_0v25 (stretch, tt) | link | 0 (delay 1.170 us) | | |
| calibration_time at 0.4 / 1.2 V (< 40 us) | calib, with the FSM | 35.5 / 35.5 | 35.5 / 35.5 | 35.5 / 35.5 |
| hysteresis, nominal seed (6-16 mV) | trim | 10.25 | 8.99 | 11.61 |
| hysteresis_mismatch, 40 seeds a corner (6-16 mV) | trim | 8.01 to 13.14 | 6.72 to 11.78 | 9.54 to 14.42 |
| window_centre, 40 seeds a corner (+-3 mV) | trim | -0.79 to +1.03 | -0.66 to +0.64 | -0.53 to +0.98 |
| offset_before_trim, 40 seeds a corner (reported) | trim | -2.85 to +2.15 | -2.63 to +2.37 | -2.95 to +1.94 |
| env_fall_slew, 1.2 V peak (>= 0.2 V/us) | peakdet | 0.242 | 0.228 | 0.258 |
| soa_peakdet, 1.2 V peak (<= 3.6 V) | soa_peakdet | 3.3 | 2.7 | 3.6 |
| shifters (0 failed checks) | shifters | 0 | 0, and 0 at vdd 3.6 V | 0 |
| model_depth_gap, 0.4 V peak (<= 1 pp) | model against transistors | 0.25 (model 4.5%, transistors 4.75%) | | |
| model_ber_5pct (stretch, < 1e-4) | model | 0 | | |
| logic_bench_failures (0) | fsm_bench, Icarus | 0 | | |
| logic_reset_unknown (0) | fsm_reset, Icarus | 0 | | |
| flow_violations (0) | fsm_flow, ORFS | 0 | | |
| flow_setup_slack / flow_hold_slack (>= 0 ns) | fsm_flow, slow and fast, 5% derate | 9.705 / 0.131 | | |

soa_peakdet's 3.6 V at fast is the supply itself, across the isolbox (vdd to vss); MDET's largest
|V_gd| is 2.33 / 2.28 / 2.33 V at tt / slow / fast (on the sheet before design review R21's
cascode: -3.79 / -3.11 / -4.21 V). The minimum decodable depth of the transistors came from two
waves of short link records from a calibrated start (4.75% decodes, 4.5% does not; 4.5% and
4.25% in the CI of 2649b7e, before the wiring came from the macro's extraction); the model's is
4.5%. All three planted faults of the configuration are caught by the rows they name:
no hysteresis fingers (hysteresis), the peak detector's sink at a tenth (env_fall_slew), the SAR's
keep and clear swapped (logic_bench_failures).

The drawn blocks alone (same CI run, their own configurations, rows on the extracted netlist):

| block | area (um2) | verdict | row (limit): tt / slow / fast |
|---|---|---|---|
| peakdet | 18315 | OPEN (lvs: tool) | env_gain at 0.4 V peak (>= 0.75): 0.854 / 0.873 / 0.816 |
| lpf | 11604 | PASS | tau2 (14.5-21 us): 17.49 / 20.69 / 14.68 |
| comparator | 5551 | PASS | hysteresis with drawn DAC and outbuf (6-16 mV): 10.22 / 8.95 / 11.59 |
| trimdac | 11810 | PASS | DNL over 20 seeds at tt (>= -1 LSB): worst -0.44 |
| outbuf | 237 | PASS | delay, worse edge (<= 0.1 us): 0.031 / 0.048 / 0.036; outbuf_soa (<= 3.6 V): 3.3 / 2.7 / 3.6 |

The two layout faults are caught by lvs: a DAC unit on the wrong node (trimdac.toml) and one R2
segment joined to the wrong node (lpf.toml). peakdet's extracted netlist is Magic's extraction
with the isolbox sized from the drawn well (R24): MDET's body is on pk there, but its envelope
gain is 1.5-1.8% below the sheet's, not within 1% (pending, review_r24_gain_extracted, with its
analysis). Largest input peak at which no peak-detector device sees more than 3.6 V: 1.93 V
(`make soa-sweep` on the CI's clone, 23:04 UTC: 1.93 / 2.46 / 1.95 V at tt / slow / fast).

### The macro

`layout/auburn_demod.tcl` places the five drawn blocks and joins them with straight stripes
(doc/auburn_demod_layout.png): 377.80 x 236.36 um, 89,297 um2 (auburn_demod.area_um2 of the CI run
above; the five blocks alone take 47,517 um2, and the trim DAC's 177 um sets the width). Its own
configuration, signoff/auburn_demod_macro.toml, passes drc, pex, lef, its row and its layout
fault, with the wiring include held equal to the one its extraction gives ([[rebuilt]]); its
lvs is open for the isolbox (pending auburn_demod_macro:lvs, tool: the sign-off refuses the
isolbox in the schematic, as for peakdet), and `signoff extract` matches the macro's own netlist
against the hierarchical schematic in its stead; the layout fault (env and mean swapped at the
comparator's pins) fails that match. Row macro_delay on the whole extracted macro (bench
macro_step: two macros, one a replica that never flips; calibrated start with code 100000 and
hyst_en on; a 10% envelope step up, then down, at 0.4 V peak):

| figure | tt | slow | fast |
|---|---|---|---|
| macro_delay, worse edge (<= 1.5 us) | 0.901 | 0.898 | 0.962 |
| delay, rising / falling step (us) | 0.702 / 0.901 | 0.725 / 0.898 | 0.702 / 0.962 |
| step of env - mean when out and dout switch, rising / falling flip (mV) | 0.125 / 0.041 | 0.104 / 0.046 | 0.117 / 0.030 |
| replica's env within F's before the flips (mV) | 0.15 | 0.20 | 0.11 |

The coupling of the decision back into env - mean through the top-level wiring and the blocks,
with the carrier on, is about 0.1 mV, a hundredth of the hysteresis; the falling flip's figure is
at the bench's resolution (the replica's match). The whole-macro benches of
signoff/auburn_demod.toml add the wiring between the blocks from spice/auburn_demod_wires.spice
(generated by scripts/wire_caps.py in `make layout`: the macro's extraction less the blocks'
own). Its larger capacitors, fF: to vss pk 4.81, env 7.75, mean 8.91, out 1.93, vbn 9.96, dp
1.24, dn 1.28, dout 3.87, rf_in 0.79, tie 15.23; pk to vddl 2.78; dp to dn 1.97; env to mean 0.11;
adjacent trim lines 9.1-9.8; nothing from env or mean to rf_in, out, dout, tie or a trim line
above 0.05 fF. Ports, from the LEF abstract (build/lef/auburn_demod.lef, Magic's lef write; where
each port's shape meets the macro's edge, from the lower left corner):

| port | layer | x, y (um) | edge |
|---|---|---|---|
| rf_in | Metal5 | 0.00, 89.80 | west |
| dout | Metal3 | 377.80, 123.36 | east |
| hyst_en | Metal5 | 377.80, 111.13 | east |
| trim5 .. trim0 | Metal5 | 377.80, 32.03 .. 26.03 (1.2 um apart) | east |
| tie | Metal5 | 377.80, 24.03 | east |
| ibias | Metal4 | 267.08, 236.36 | north |
| vss, vdd, vddl | Metal4 | 185.30, 188.30, 191.30; 236.36 | north |

Outside CI (design notes and doc/design_review.rst, each with its command): the link under
mismatch, the kick bench, the comparator's step delay and the lpf at the eight crossings, the
lpf's three attempts on the passive spread were last run before the three blocks were drawn;
`make model` (bit-error rate against depth at tt, slow, fast, doc/model_ber.png) ran on the CI's
clone after the run above. Open, and listed in `signoff/pending` with figures: those crossings'
budgets, R3's first-high fraction (0.788 at slow, 1.2 V, against 0.85), R24's gain within 1%,
the link's share of its time-out (below), the two lvs items refused for the isolbox, and the
fast-acquire mode.

### Run times (R27)

The whole `.ci/run` of 19baa94 took 2432 s (40.5 min) on 8 cores with nothing else running, over
the specification's 30 min aim (pending, ci_time); auburn_demod's spec stage took 2015 s and its
faults 245 s, the macro's configuration about 1.5 min (its spec stage 53 s). Each bench's runs in
that CI, from the table that `make check` prints after each configuration
(scripts/bench_times.py; CPU as the benches print it, wall from a run's command file to its last
file):

| configuration | bench | runs | CPU s, sum | CPU s, longest | wall s, longest | time-out | share |
|---|---|---|---|---|---|---|---|
| auburn_demod | link | 7 | 5478 | 1041 | 1045 (slow, 1.2 V) | 30 min | 58% |
| auburn_demod | trim | 126 | 4794 | 133 | 133 (tt) | 10 min | 22% |
| auburn_demod | calib | 6 | 1781 | 369 | 451 (slow, 1.2 V) | 20 min | 38% |
| auburn_demod | model | 1 | 1545 | 1545 | 628 (tt, four ngspice) | 30 min | 35% |
| auburn_demod | peakdet | 6 | 207 | 39 | 54 (tt) | 30 min | 3% |
| auburn_demod | shifters | 4 | 12 | 3 | 6 | 30 min | 0% |
| auburn_demod | soa_peakdet | 3 | 9 | 3 | 8 | 30 min | 0% |
| auburn_demod | fsm_flow | 1 | not printed | - | 253 | 10 min | 42% |
| auburn_demod | fsm_bench, fsm_reset | 3 | not printed | - | 1 | 2 min | 1% |
| auburn_demod_macro | macro_step | 3 | 138 | 48 | 48 (slow) | 10 min | 8% |
| comparator | hyst | 3 | 27 | 11 | 11 | 30 min | 1% |
| lpf | tau2 | 3 | 27 | 10 | 10 | 30 min | 1% |
| outbuf | delay | 3 | 3 | 1 | 2 | 30 min | 0% |
| peakdet | gain | 3 | 14 | 5 | 5 | 30 min | 0% |
| trimdac | dnl | 20 | 44 | 3 | 4 | 30 min | 0% |

In that run no job went over 60% of its time-out; the link at slow, 1.2 V came nearest (58%). It was over it
in the CI of 514ad58 (documents only changed; 1128 s, 63%, auburn_demod's benches' CPU 3-22% higher, the
whole CI 2723 s) and in that of 2649b7e (67%), under it in that of 92d58e2 (56%): pending,
r27_link_share. Drawn as extracted, the lpf's 112 rppd bars (each an r3_cmc instance) and their
floating bodies held by 1e15 ohm had taken a link run to 1533 s of CPU at tt, 0.4 V; the
whole-macro configurations now take the lpf's extraction with its bars joined into the sheet's
ten-bar segments and the bodies held by 1e12 ohm (tau2 within 0.3% of the full extraction; design
notes), and so does the macro's own extracted netlist. The calib bench's time-out went from 10 to
20 min after a run took 71% of the 10.

## Use

    make typ      # link at tt, 0.4 and 1.2 V peak, 10% depth: chip errors, delay, current
    make check    # the test command: build from source, pytest, signoff run on each configuration

Other targets: `make calib`, `make corners`, `make mismatch SEEDS=40` (trim over the seeds, and
the link at 0.4 V under 16 seeds at slow and at fast), `make diag-window` (the link with the
window forced to the widest seed's trips, on a patched copy of the comparator's netlist),
`make crossings` (each block's bench at the eight process, supply, temperature and passive
crossings), `make soa-sweep` (the largest carrier peak within 3.6 V), `make layout`, `make wires`
(renews spice/auburn_demod_wires.spice from the drawn macro), `make
layout-png`, `make test`, `make model` (the model bench's parameters at tt, slow and fast, then
bit-error records on the model); these run outside CI. `make fsm-bench`, `make fsm-reset` and
`make fsm-flow` run the FSM's bench, reset test and flow (also CI benches). `make datasheet`
writes doc/datasheet.md and its plots from the whole sign-off run in build/signoff/auburn_demod
(`make signoff-run` is made first when that run is missing, and `make model` when its records
are).

## Sign-off

The project needs `signoff` (the project's sign-off tool, on PATH with ngspice 45, xschem, Icarus,
Magic, netgen, KLayout, Yosys, OpenROAD with the ORFS flow in `FLOW_HOME`, and the IHP SG13G2 kit
under `PDK_ROOT`). `make check` runs `signoff run` on signoff/auburn_demod.toml, then on the
macro's own configuration (signoff/auburn_demod_macro.toml: DRC, LVS, PEX and LEF of the
assembled macro, its row on the whole extracted macro, its layout fault), then on each drawn
block's own configuration (comparator, lpf, outbuf, peakdet, trimdac: DRC, LVS and their rows);
each last line is a verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, each with its reason. `.ci/run` installs
what the checks use and runs `make check`.

## Layout of the repository

- `xschem/` leaf cells; `spice/` the level above and the FSM's d_cosim bridge; `rtl/` the FSM;
  `layout/` the five blocks' and the macro's Magic scripts; `corners/` configurations run outside CI (mismatch,
  crossings, the forced window)
- `benches/` ngspice decks and the FSM's SystemVerilog bench and reset test; `model/trim_loop.sv`
  the comparator and trim DAC as the FSM sees them; `flow/` the FSM's ORFS configuration
- `scripts/` the link scorer, the trim and model benches, the ramp reader, the SOA reader, the
  extracted-netlist builders (isolbox, joined bars), the bench-time table and the FSM's flow
  script
- `tests/` pytest cases of the scripts; `tests/cases/` their inputs; `tests/faults/` planted
  faults (patches)
- `signoff/` the sign-off configurations, the locked limits (an unchanged copy) and the pending list
- `doc/datasheet.md` the datasheet; `doc/reference.md` the reference manual; `doc/notes.md` design
  failures met, with cause and fix; `doc/design_review.rst` the design review table (R1-R28 and
  the second review's cases)
