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

Schematic netlists with estimated wire loads (no block is drawn yet), 10% depth. The row figures
come from the whole `signoff run signoff/auburn_demod.toml` inside CI (`.ci/run` on a clean
clone, 2026-12-23), at the corners tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C) and fast (ff, 3.6 V, 125 C);
`S` below is `signoff sim signoff/auburn_demod.toml`, which runs the same benches one at a time.
The rows and limits are the specification's.

| row (limit) | bench | tt | slow | fast |
|---|---|---|---|---|
| chip_errors at 0.4 / 1.2 V peak (0) | link | 0 / 0 | 0 / 0 | 0 / 0 |
| delay at 0.4 / 1.2 V, worst edge (< 1.5 us) | link | 0.97 / 0.70 | 0.98 / 0.73 | 1.02 / 0.70 |
| supply_current at 0.4 / 1.2 V (< 16 uA, tt) | link | 9.03 / 9.17 | 8.92 / 9.08 | 9.10 / 9.21 |
| chip_errors_0v25 (stretch, tt) | link | 0 | 0 (`S link --corner slow`) | 2 (`S link --corner fast`) |
| calibration_time at 0.4 / 1.2 V (< 40 us) | calib | 35.5 / 35.5 | 35.5 / 35.5 | 35.5 / 35.5 |
| hysteresis, nominal seed (6-16 mV) | trim | 10.87 | 9.68 | 12.11 |
| hysteresis_mismatch, 40 seeds a corner (6-16 mV) | trim | 9.12 to 13.47 | 7.97 to 12.30 | 10.46 to 14.53 |
| window_centre, 40 seeds a corner (+-3 mV) | trim | -1.15 to +0.32 | -1.17 to +0.66 | -1.29 to +0.27 |
| offset_before_trim, 40 seeds a corner (reported) | trim | -2.69 to +3.31 | -2.63 to +3.27 | -2.69 to +3.35 |
| shifters (0 failed checks) | shifters | 0 | 0, and 0 at vdd 3.6 V | 0 |

Block figures (design review runs; the design review table has them all): comparator delay at 4 mV
beyond the trip 0.42 / 0.44 / 0.46 us and comparator current 7.5 / 7.4 / 7.5 uA
(`S comparator_step`); envelope gain at 0.4 V 0.84 / 0.85 / 0.81 (`S peakdet`); tau1 0.24 / 0.28 /
0.21 us and tau2 17.1 / 20.3 / 14.4 us (`S lpf`), at tt / slow / fast.

Not built yet, and listed in `signoff/pending`: the real-number model and its depth comparison,
the FSM's self-checking bench, reset test and flow, the core layout (so no row is yet judged on an
extracted netlist), the second circuit fault, the layout and logic faults, and the datasheet.
Budgets and review expectations not met yet are listed there too, with their figures.

### Run times (R7)

One link run at tt alone (`make typ`: `S link --corner tt --at vpk=0.4,1.2 -j 2` on an otherwise
idle 8-core machine, 2026-12-23): 5.8 min at 0.4 V peak, 7.4 min at 1.2 V peak, one core each.
Inside CI (`HOME=$(mktemp -d) bash .ci/run` on a clean clone, 8 cores, every bench's runs in
parallel, 2026-12-23):

| run | wall time of one run |
|---|---|
| link at tt, 0.4 / 1.2 / 0.25 V peak | 6.2 / 7.9 / 5.0 min |
| link at slow, 0.4 / 1.2 V | 6.4 / 8.1 min |
| link at fast, 0.4 / 1.2 V | 6.5 / 7.4 min |
| trim, one seed (123 runs) | 27 to 49 s CPU, mean 34 s |
| the planted fault (hysteresis row at three corners) | 124 s |
| whole `signoff run` | 19.4 min of the spec group, 21.6 min in all |
| CI (`.ci/run`) | 1296 s (21.6 min) |

## Use

    make typ      # link at tt, 0.4 and 1.2 V peak, 10% depth: chip errors, delay, current
    make check    # the test command: build from source, pytest, signoff run on each configuration

Other targets: `make calib`, `make corners`, `make mismatch SEEDS=40` (trim over the seeds, and
the link at 0.4 V under 16 seeds at slow and at fast), `make diag-window` (the link with the
window forced to the widest seed's trips, on a patched copy of the comparator's netlist),
`make crossings` (each block's bench at the eight process, supply, temperature and passive
crossings), `make layout`, `make layout-png`, `make test`; these run outside CI. `make model` and
`make datasheet` are not built yet and exit non-zero naming their pending row.

## Sign-off

The project needs `signoff` (the project's sign-off tool, on PATH with ngspice 45, xschem, Icarus,
Magic, netgen, KLayout and the IHP SG13G2 kit under `PDK_ROOT`). `make check` runs `signoff run signoff/auburn_demod.toml`;
then `signoff/comparator.toml` and `signoff/trimdac.toml` (the drawn blocks alone: DRC, LVS and
one row each); each last line is a verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, each with its reason. `.ci/run` installs what
the checks use and runs `make check`.

## Layout of the repository

- `xschem/` leaf cells; `spice/` the level above and the FSM's d_cosim bridge; `rtl/` the FSM;
  `layout/` the core's Magic scripts; `corners/` configurations run outside CI (mismatch, crossings)
- `benches/` ngspice decks; `scripts/` the link scorer, the trim bench and the ramp reader
- `tests/` pytest cases of the scripts; `tests/faults/` planted faults (patches)
- `signoff/` the sign-off configuration, the locked limits (an unchanged copy) and the pending list
- `doc/notes.md` design failures met, with cause and fix; `doc/design_review.rst` the design review
  table (R1-R20 and the second review's cases)
