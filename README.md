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
outbuf as schematics; 10% depth. The row figures come from the whole `signoff run
signoff/auburn_demod.toml` inside CI (`HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit
2c74ec3 beside a copy of shared/, 8 cores, 2026-12-23), at the corners tt (3.3 V, 27 C), slow
(ss, 2.7 V, -40 C) and fast (ff, 3.6 V, 125 C). The rows and limits are the specification's.

| row (limit) | bench | tt | slow | fast |
|---|---|---|---|---|
| chip_errors at 0.4 / 1.2 V peak (0) | link | 0 / 0 | 0 / 0 | 0 / 0 |
| delay at 0.4 / 1.2 V, worst edge (< 1.5 us) | link | 1.020 / 0.741 | 1.094 / 0.820 | 1.063 / 0.737 |
| supply_current at 0.4 / 1.2 V (< 16 uA, tt) | link | 9.12 / 9.28 | | |
| chip_errors_0v25 (stretch, tt) | link | 0 | | |
| calibration_time at 0.4 / 1.2 V (< 40 us) | calib | 35.5 / 35.5 | 35.5 / 35.5 | 35.5 / 35.5 |
| hysteresis, nominal seed (6-16 mV) | trim | 10.38 | 9.12 | 11.73 |
| hysteresis_mismatch, 40 seeds a corner (6-16 mV) | trim | 8.28 to 12.75 | 7.06 to 11.40 | 9.73 to 14.08 |
| window_centre, 40 seeds a corner (+-3 mV) | trim | -1.53 to +0.43 | -1.46 to +0.18 | -1.64 to +0.24 |
| offset_before_trim, 40 seeds a corner (reported) | trim | -3.33 to +2.84 | -3.30 to +2.75 | -3.33 to +2.94 |
| shifters (0 failed checks) | shifters | 0 | 0, and 0 at vdd 3.6 V | 0 |
| env_fall_slew, 1.2 V peak (>= 0.2 V/us) * | peakdet | 0.226 | 0.212 | 0.243 |

\* Not from that CI run: `signoff sim signoff/auburn_demod.toml peakdet --corner tt,slow,fast`
on commit 4321f95 (schematic peakdet and lpf, 2026-12-23). The planted sink at a tenth
(tests/faults/peakdet_sink_tenth.patch) reads 0.019 / 0.017 / 0.022 V/us there and fails the row.

The drawn blocks alone (same CI run): `signoff/comparator.toml` PASS (DRC clean, LVS match, area
5685 um2, hysteresis row on a slow ramp); `signoff/trimdac.toml` PASS (DRC clean, LVS match, area
8613 um2, worst DNL over 20 seeds above -1 LSB, the layout fault caught by LVS). The planted
no-hysteresis-fingers fault is caught by the hysteresis row on the extracted comparator.

The real-number model (`model/auburn_demod_model.sv`, SystemVerilog with `real` signals, run in
Icarus by `model/model_tb.sv`) takes its parameters from block runs at the corner inside the
bench `model` (scripts/model_bench.py): at tt, on the extracted core, its minimum decodable depth
at 0.4 V peak is 5.7% and the transistors' 5.7% (5.45% fails), so model_depth_gap is 0 pp (row
<= 1 pp); its delays 3, 5 and 8 mV beyond the trip through the lpf lie within 1.9% of the
transistors' on both edges; model_ber_5pct (stretch, < 1e-4) reads 0 errors in 30000 bits at
5% depth, 1.2 V peak, 2 mV rms on env (`MODEL_BENCH_JOBS=2 signoff sim signoff/auburn_demod.toml
model --corner tt`, 2026-12-23; not yet inside a CI run). `make model` writes the model's
bit-error rate against depth at 0.4 and 1.2 V peak at tt, slow and fast to build/model/ber.csv
and doc/model_ber.png.

Block figures, the crossings and the mismatch runs are in the design review table
(doc/design_review.rst) with the runs that made them. Open, and listed in `signoff/pending`: the
comparator's delay at 4 mV beyond the trip on the drawn core (0.70-0.72 us against the plan's
0.5 us budget, though the link's delay row holds), the link under mismatch, the forced-window
diagnostic, the kick bench and the crossings not yet rerun on the drawn core, and the parts of
the record of the second circuit fault's move of a model parameter.

The calibration FSM (runs on branch `logic`, 2026-12-23, `signoff sim signoff/auburn_demod.toml
fsm_bench fsm_reset fsm_flow --corner tt`): its self-checking bench around a model of the
comparator and trim DAC, 1198 calibrations and 215708 checks, 0 failures; the reset test, 0
unknown outputs; the stock ORFS flow at 1 MHz, slow and fast corners, 5% derate, 0 routing,
DRC and antenna violations, worst setup slack 9.71 ns (slow), worst hold slack 0.131 ns (fast),
2562 um2 of cells. The planted keep/clear swap fails the bench's row (32000 failed checks). The
FSM's states and timing are in the reference manual (doc/reference.md).

### Run times (R7)

Inside the CI run above: the whole `.ci/run` 1394 s (23.2 min); every link run on the extracted
core, seven in parallel, finished within the first 10 min of the sign-off; the 123 trim runs next.
On the first circuit's schematics (earlier CI, 2026-12-23) one link run at tt alone took 5.8 min at
0.4 V and 7.4 min at 1.2 V peak on one core; a trim run on the extracted core took 61 s of CPU at
the nominal seed, static search included (`signoff sim signoff/auburn_demod.toml trim --corner
tt --samples 0`). The model bench at tt on the extracted core took 605 s of wall time with two
ngspice runs at once (`MODEL_BENCH_JOBS=2`; 2026-12-23): block runs and fits 1.4 min, then
the first wave of four short link records in two rounds and the refinement (about 2.9 min a
round), the model's 30000-bit record beside them. In CI it runs four at once (the default),
which makes the first wave one round: about 7 min (estimated, not run).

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
