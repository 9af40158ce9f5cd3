# Design review table: findings R1-R12 and what shows each handled

The findings are those of the design review of the plan (one round, by reading, before any
circuit existed). Each row names the test or run that shows the finding handled in this project,
or the pending row that says when it will be. All runs below are on the schematic netlists
(`make netlist`; no block is drawn yet), one ngspice thread a run, on 2026-12-23. `S` stands for
`signoff sim signoff/auburn_demod.toml`.

| # | finding | shown by | result | state |
|---|---|---|---|---|
| R1 | calibration with the feedback fully off trims the wrong offset | hysteresis fingers split: 5 always-on + 2 switched (A = 7/6 with hysteresis, A_cal = 5/6); trim bench (`S trim --corner tt,slow,fast`, 40 seeds a corner) prints the linear-mode trip `offset_mv`, `centre_mv` and `cal_window_mv` from forward and backward DC sweeps in calibration mode; diagnostic run, below | `cal_window_mv` at most 0.004 mV in all 123 runs (0 within the 5 uV sweep step); centre after trim -1.29 to +0.66 mV over 120 seeds (`signoff run`); diagnostic: +5 mV in series with the gate of the output mirror M8 moved offset_mv from 0.042 to 0.170 mV and the centre after trim from -0.041 to -0.597 mV (0.56 mV, under 0.6) | shown |
| R2 | comparator too slow with large loads | comparator step bench (`S comparator_step --corner tt,slow,fast`): delay at 2, 4, 10 mV beyond the trip, worst of rise and fall; link delay per edge at slow, 0.4 V | 2/4/10 mV: tt 0.60/0.42/0.27 us, slow 0.60/0.44/0.30 us, fast 0.66/0.46/0.28 us (4 mV under 0.5 us at every corner); link at slow 0.4 V: worst edge 0.98 us, first scored bits included. The tail is 5 uA (budget 2-4 uA): at 4 uA the fast corner read 0.535 us at 4 mV | shown; tail over its budget (design notes) |
| R3 | tau1, tau2 spread in rhigh | R1, R2 in rppd; lpf bench (`S lpf --corner tt,slow,fast`); ripple in the peakdet bench (`S peakdet ...`); link prints `first_high_frac` (env - mean at the end of the first scored high chip over the half swing) | tau1 0.240/0.276/0.207 us, tau2 17.1/20.3/14.4 us, mean residual 40 us after release 10.4/14.9/6.7% (tt/slow/fast); env ripple with the detector 1.00/0.72/1.53 mV (fast 0.03 mV over the 1.5 mV budget); first_high_frac at slow 0.4 V 0.77 (tt 0.79, fast 0.81), under the plan's 0.85, with no chip error | partly: pending `review_r3_first_high`, `review_ripple_fast` |
| R4 | trim bench judged a stand-in for the SAR | trim bench = comparator + trimdac + outbuf with its load, decided by cal_fsm through d_cosim at 1 MHz; static search at the nominal seed; calib deck code | nominal seed: trim code 32 at tt, slow and fast; static search 32 at tt, slow and fast; calib code 31 at every corner and both peaks (`S calib --corner tt,slow,fast`): within 1 LSB | shown |
| R5 | ramp overshoot inflates the hysteresis | fine ramps at 0.05 mV/us within 2 mV of each trip; recorded runs with `--half-rate` (scripts/trim_bench.py run with the headers and netlists of `S trim`, nominal seed) | hyst_mv at 0.05 and 0.025 mV/us: tt 10.868 and 10.714 (0.154 mV), slow 9.685 and 9.542 (0.142), fast 12.109 and 11.933 (0.176): each under 0.2 mV; ramp reading in scripts/ramp.py with known-window pytest cases | shown |
| R6 | a fixed-delay model misses the minimum depth | the model is not built | - | pending `model` |
| R7 | CI time of a transistor depth search | link run time measured (README, run times); link deck integrates with trap at reltol 3e-4 after a timed comparison (design notes, link run time); the depth search comes with the model | one link run at tt alone: 5.8 min at 0.4 V, 7.4 min at 1.2 V peak (README, run times); CI 21.6 min | partly: depth search pending `model` |
| R8 | crowbar while `out` rests at outbuf's threshold | hysteresis on in IDLE and SETTLE, off only in SAR (rtl/cal_fsm.sv); outbuf first stage limited by a long NMOS (0.47/0.20/0.76 uA at tt/slow/fast, operating point); calib prints `idd_cal_ua` and `idd_cal_peak_ua` | idd_cal_ua 9.32/9.23/9.38 uA at tt/slow/fast, 0.4 V (budget 12); peak 65/40/82 uA, short spikes at the hyst_en edges | shown (peak recorded) |
| R9 | start-up settling not budgeted | calib prints `env_settle_mv` (env at the first SAR trial against env at done) and `tie_diff_mv`; peakdet bench prints `startup_us`; lpf bench `tau_tie_us` | tau_tie 0.55/0.66/0.47 us (budget 1 us); env_settle_mv 0.73/10.6/1.07 mV at tt/slow/fast, 0.4 V; peakdet start-up 8.5/19.7/10.5 us. Calibration still lands within 1 LSB of the trim code at slow | not met at slow and fast: pending `review_r9_start_up` |
| R10 | envelope gain below 0.85 | detector in an isolated p-well with its body on its source; peakdet bench gain at 0.25, 0.4 and 1.2 V peak | tt 0.80/0.84/0.87, slow 0.82/0.85/0.88, fast 0.76/0.81/0.85 (budget 0.75) | shown |
| R11 | scorer window and delay from different points | scripts/score_link.py counts both from the source's 50% points; tests/test_score_link.py: dout shifted by 1.4 us reads right, by 1.6 us wrong; worst edge in both orders | pytest passes (`make test`) | shown |
| R12 | minimum decodable depth overstated | the model bench prints both minimum depths; not built | - | pending `model` |
