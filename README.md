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
ngspice through d_cosim (Icarus) with the kit's sg13g2_buf_1 cells as its output drivers. The
core, comparator and trim DAC, is drawn by one Magic Tcl script each in `layout/` (the kit's
devices from Magic's sg13g2 generators, in rows, joined by straight metal stripes); `make layout`
draws and extracts both, and every transistor row runs on their extracted netlists (capacitance
only). Drawings: doc/comparator_layout.png and doc/trimdac_layout.png (rendered by
scripts/layout_png.py, `make layout-png`).

## Results

Comparator and trim DAC from their extracted layouts (Magic, capacitance only); peakdet, lpf and
outbuf as schematics; 10% depth. Every figure below comes from the whole `signoff run
signoff/auburn_demod.toml` inside CI (`HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit
97c7116 beside a copy of shared/, 8 cores, 2026-12-24 03:16 UTC), at the corners tt (3.3 V,
27 C), slow (ss, 2.7 V, -40 C) and fast (ff, 3.6 V, 125 C); its verdict was SIGNOFF PASS, as were
those of signoff/comparator.toml and signoff/trimdac.toml. The rows and limits are the
specification's, except env_fall_slew and shifters (the project's own). The datasheet
(doc/datasheet.md) is written from the same run.

| row (limit) | from | tt | slow | fast |
|---|---|---|---|---|
| chip_errors at 0.4 / 1.2 V peak (0) | link, transistors | 0 / 0 | 0 / 0 | 0 / 0 |
| delay at 0.4 / 1.2 V, worst edge (< 1.5 us) | link | 0.880 / 0.677 | 0.961 / 0.749 | 0.926 / 0.674 |
| supply_current at 0.4 / 1.2 V (< 16 uA, tt) | link | 9.11 / 9.28 | | |
| chip_errors_0v25 (stretch, tt) | link | 0 (delay 1.176 us) | | |
| calibration_time at 0.4 / 1.2 V (< 40 us) | calib, with the FSM | 35.5 / 35.5 | 35.5 / 35.5 | 35.5 / 35.5 |
| hysteresis, nominal seed (6-16 mV) | trim | 10.26 | 8.99 | 11.62 |
| hysteresis_mismatch, 40 seeds a corner (6-16 mV) | trim | 8.01 to 13.14 | 6.73 to 11.78 | 9.54 to 14.43 |
| window_centre, 40 seeds a corner (+-3 mV) | trim | -1.38 to +0.52 | -1.06 to +0.32 | -1.24 to +0.41 |
| offset_before_trim, 40 seeds a corner (reported) | trim | -2.36 to +2.71 | -2.30 to +2.76 | -2.30 to +2.66 |
| env_fall_slew, 1.2 V peak (>= 0.2 V/us) | peakdet | 0.226 | 0.212 | 0.243 |
| shifters (0 failed checks) | shifters | 0 | 0, and 0 at vdd 3.6 V | 0 |
| model_depth_gap, 0.4 V peak (<= 1 pp) | model against transistors | 0 (4.8% and 4.8%) | | |
| model_ber_5pct (stretch, < 1e-4) | model | 0 in 30000 bits | | |
| logic_bench_failures (0) | fsm_bench, Icarus | 0 | | |
| logic_reset_unknown (0) | fsm_reset, Icarus | 0 | | |
| flow_violations (0) | fsm_flow, ORFS | 0 | | |
| flow_setup_slack / flow_hold_slack (>= 0 ns) | fsm_flow, slow and fast, 5% derate | 9.705 / 0.131 | | |

The model bench (scripts/model_bench.py) fits the real-number model (model/auburn_demod_model.sv)
at the corner from its own block runs; in that run its delays at 3, 5 and 8 mV beyond the trip
through the lpf lay within 2.62% of the transistors', s_fall was 0.233 V/us, and the transistors'
minimum depth came from two waves of short link records from a calibrated start (4.8% decodes,
4.55% does not). The drawn blocks alone: comparator PASS (DRC clean, LVS match, area 5551 um2,
hysteresis row 8.96-11.59 mV); trimdac PASS (DRC clean, LVS match, area 11810 um2, worst DNL over
20 seeds -0.44 LSB, the layout fault caught by LVS). All four planted faults are caught by the rows
they name: no hysteresis fingers (hysteresis), the peak detector's sink at a tenth
(env_fall_slew), the SAR's keep and clear swapped (logic_bench_failures), a DAC unit on the wrong
node (trimdac's LVS).

Outside CI (design notes and doc/design_review.rst, each with its command): the link under
mismatch on the compact comparator, 8 seeds at slow and 8 at fast, 0 chip errors, worst edge
0.989 us (the first drawing: 32 seeds, worst 1.174 us, and the window forced to the widest
seeds' trips at ff, 125 C, 2.7 V with slow passives, 0 errors, 1.344 us); the
kick bench on the compact comparator, 0.043-0.053 mV on env; the comparator's step delay at the
eight crossings; the lpf's three attempts on the passive spread; `make model` (bit-error rate
against depth at tt, slow, fast, doc/model_ber.png). Open, and listed in `signoff/pending` with
figures and three recorded attempts each: the comparator's delay at 4 mV at three crossings
(0.513-0.556 us against the plan's 0.5 us budget; 0.471-0.497 us at the locked corners), tau2
and the mean's residual at two crossings (the passive spread of the specification's rppd and
cmim), R3's first-high fraction (0.797 at slow against 0.85), and the CI time (49.7 min against
the 30 min aim). The second circuit fault, on a patched copy through the model bench (outside CI,
on the comparator of commit 4abdf69), moved s_fall from 0.233 to 0.024 V/us and the model's
minimum depth from 5.7% to above 20%.

### Run times (R7)

The whole `.ci/run` of 97c7116 took 2980 s (49.7 min) with nothing else running, over the 30 min
aim; the sign-off's spec stage took 2596 s and its faults 329 s. Inside it a link run on the
extracted core took 647-1170 s, a trim sample about 55 s of CPU, a calib run 352-527 s, the model
bench at tt 789 s (four ngspice at once) and the flow 367 s. On the CI's clean clone of 97c7116 afterwards, `make model JOBS=4` took 25.8 min (a four-job
link run under mismatch shared the machine) and `make datasheet` 4.9 min from the CI's run folder.
A second clean-clone CI, of f182e5c (documents only changed), failed: its tt 1.2 V link ran past
the link bench's 20 min time-out on the busy cores. The time-out is now 30 min; no whole CI run
has confirmed that yet.

## Use

    make typ      # link at tt, 0.4 and 1.2 V peak, 10% depth: chip errors, delay, current
    make check    # the test command: build from source, pytest, signoff run on each configuration

Other targets: `make calib`, `make corners`, `make mismatch SEEDS=40` (trim over the seeds, and
the link at 0.4 V under 16 seeds at slow and at fast), `make diag-window` (the link with the
window forced to the widest seed's trips, on a patched copy of the comparator's netlist),
`make crossings` (each block's bench at the eight process, supply, temperature and passive
crossings), `make layout`, `make layout-png`, `make test`, `make model` (the model bench's
parameters at tt, slow and fast, then bit-error records on the model); these run outside CI.
`make fsm-bench`, `make fsm-reset` and `make fsm-flow` run the FSM's bench, reset test and flow
(also CI benches). `make datasheet` writes doc/datasheet.md and its plots from the whole
sign-off run in build/signoff/auburn_demod (`make signoff-run`, about 25 min on 8 cores, is
made first when that run is missing).

## Sign-off

The project needs `signoff` (the project's sign-off tool, on PATH with ngspice 45, xschem, Icarus,
Magic, netgen, KLayout, Yosys, OpenROAD with the ORFS flow in `FLOW_HOME`, and the IHP SG13G2 kit
under `PDK_ROOT`). `make check` runs `signoff run signoff/auburn_demod.toml`;
then `signoff/comparator.toml` and `signoff/trimdac.toml` (the drawn blocks alone: DRC, LVS and
one row each); each last line is a verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, each with its reason. `.ci/run` installs what
the checks use and runs `make check`.

## Layout of the repository

- `xschem/` leaf cells; `spice/` the level above and the FSM's d_cosim bridge; `rtl/` the FSM;
  `layout/` the core's Magic scripts; `corners/` configurations run outside CI (mismatch, crossings)
- `benches/` ngspice decks and the FSM's SystemVerilog bench and reset test; `model/trim_loop.sv`
  the comparator and trim DAC as the FSM sees them; `flow/` the FSM's ORFS configuration
- `scripts/` the link scorer, the trim bench, the ramp reader and the FSM's flow script
- `tests/` pytest cases of the scripts; `tests/faults/` planted faults (patches)
- `signoff/` the sign-off configuration, the locked limits (an unchanged copy) and the pending list
- `doc/datasheet.md` the datasheet; `doc/reference.md` the reference manual; `doc/notes.md` design
  failures met, with cause and fix; `doc/design_review.rst` the design review table (R1-R20 and
  the second review's cases)
