# Design notes: failures met, their causes and fixes

Each entry: what failed, why, what changed. Figures name the run that showed them
(`signoff sim signoff/auburn_demod.toml BENCH --corner C`, schematic netlists, 2026-12-23).

## sheets (design review R13)
- **The leaf sheets were grids of devices with a label on every pin** (R13). Redrawn as
  diagrams (peakdet, lpf, outbuf): signal left to right, vdd on top, vss at the bottom, wires
  for local nets, labels for ports, bodies and long nets. Before any circuit change each new
  netlist was compared with the one it replaces (old netlists kept in /tmp/sheet_old, from
  `make netlist` on commit 94d6060), 2026-12-23:
  - `netgen -batch lvs "/tmp/sheet_old/peakdet.spice peakdet" "build/netlist/peakdet.spice peakdet" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl out.txt`:
    `Final result: Circuits match uniquely.`
  - `netgen -batch lvs "/tmp/sheet_old/lpf.spice lpf" "build/netlist/lpf.spice lpf" ... out.txt`:
    `Final result: Circuits match uniquely.`
  - `netgen -batch lvs "/tmp/sheet_old/outbuf.spice outbuf" "build/netlist/outbuf.spice outbuf" ... out.txt`:
    `Final result: Circuits match uniquely.`
  The R2 line stays ten wired segments in series (a chain, not a group of parallel units, so
  no instance array); the three sheets hold no matched unit group. Internal nets keep their
  names (n1, m1..m9, tie_hv, tie_x, tie_b, p1, rep, g, ks, o1, nl), so the benches' probes
  (xlpf.tie_hv) still resolve.

## peakdet
- **Envelope gain 0.68 against the 0.75 budget** (peakdet bench, tt). Cause: body effect of the
  follower Mdet with its body on vss (n near 1.2) on top of the Cc divider. Fix: Mdet in the
  kit's isolated p-well (isolbox) with its body on pk; gain 0.80-0.87 at tt.
- **Replica diode pulled 130 mV low at 1.2 V peak.** Cause: the carrier leaked through Rb into the
  weak (0.12 uA) replica diode and was rectified there. Fix: Crep (0.8 pF cap_cmim) on the replica
  node.
- **Start-up slower than 14 us.** Cause: a 0.05 uA replica feed could not charge Cc and Crep in
  time. Fix: 0.12 uA feed and a start-up kick (MK, CKS, RKS) that adds current for a few us after
  the supply ramp. Still open at slow: env settles to 1 mV only 19.7 us after power-up (see
  the pending list, item review_r9_start_up).
- **A 1:8 PMOS feed mirror at l = 10 um settled slowly.** Cause: its own gate capacitance. Fix:
  1:4 at l = 4 um.

## lpf
- **Tie on env could not meet R1 (C1 + C2) <= 1 us at slow together with the slew and ripple
  budgets.** Cause: rppd's substrate capacitance (about 47.5 aF a square, 0.92 pF for the 5 Mohm
  R2) puts at least 2.5 pF on the mean side even with C2 = 0. Fix: R1 split in two sections
  (R1A-C1A to the node n1, then R1B-C1B to env); the tie switch joins mean to n1, which only R1A
  (115 kohm) charges. At DC env equals n1, so env = mean while tied.
- **Ripple over budget with one RC section at 1 uA.** Fix: the two-section R1-C1 above.
- **10 MHz ripple on env 1.53 mV at fast (budget 1.5) and tau2 14.4 us at fast (budget
  14.5-21)** (R18; `signoff sim signoff/auburn_demod.toml lpf peakdet --corner tt,slow,fast -j 2
  --out build/signoff/c-base`, 2026-12-23, before the change). Cause: the rppd and cmim spread
  at fast (bcs) shortens both R1-C1 poles and R2 C2; tau1 at slow (0.276 us) left no room to
  lengthen the whole filter. Fix: the same Elmore delay split more towards the second section
  (ripple goes with the product of the two section time constants): R1A 115 -> 92 kohm
  (l 223.5 -> 178.8 um), R1B 360 -> 468 kohm (l 700.4 -> 910 um); R2 +2.8% (ten segments of
  l 1000 um, 5.14 Mohm). After (`... --out build/signoff/c-blk`, tt/slow/fast): ripple at 1.2 V
  peak 0.91/0.65/1.39 mV; tau1 0.242/0.278/0.209 us (0.2-0.29); tau2 17.57/20.83/14.72 us
  (14.5-21); tau_tie 0.44/0.52/0.37 us (<= 1 us; was 0.55/0.66/0.47); fall slew
  0.228/0.213/0.247 V/us; gain at 0.25/0.4/1.2 V tt 0.81/0.85/0.87, slow 0.82/0.86/0.88,
  fast 0.76/0.82/0.85; tie_ok 1 at every corner. Costs: the env output resistance rises from
  475 to 560 kohm and the tied mean's falls from about 125 to 102 kohm (scripts/trim_bench.py
  still holds 475 and 125 kohm); residual 40 us after release at slow 15.5% (was 14.9%): with
  rppd and cmim the tau2 spread (1.41x) cannot meet tau2 >= 14.5 us at fast and the
  architecture's <= 15% residual at slow together (15% needs tau2 <= about 20.4 us at slow,
  which gives 14.4 us at fast). tau2 from the detector-driven instance (tau2_pd_us) reads
  15.56/18.21/21.33 us at fast/tt/slow: at slow env is still settling from start-up at the
  release (start-up 19.1 us), which lengthens the fitted tail.

## comparator, trimdac, outbuf
- **Comparator delay 0.535 us at 4 mV beyond the trip at fast, over the 0.5 us budget** (comparator
  step bench, 4 uA tail). Fix: a fifth tail unit (5 uA): 0.460 us. The tail now exceeds the
  plan's 2-4 uA budget; the comparator's 7.5 uA stays inside its 8 uA.
- **Trim step shrank with the larger tail.** Fix: the DAC's reference diodes cut from 20 to 18
  units, unit current about 14 nA: 0.58 / 0.50 / 0.70 mV a step at tt / slow / fast.
- **outbuf limiter drew 1.02 uA at fast with l = 12 um** (over the 1 uA crowbar budget). Fix:
  l = 16 um: 0.47 / 0.20 / 0.76 uA at tt / slow / fast.
- **Hysteresis spread under mismatch** (second review, case 1): estimated sigma 1.5-2 mV from the
  loads' area (12 and 14 um2 a side). Over 40 seeds a corner the window stays within 8.1-14.5 mV
  (trim bench); the margin to 16 mV at fast is 1.5 mV. Larger loads would add delay (the load
  nodes are near 130 fF by a hand estimate, over the 100 fF budget); source degeneration of the
  finger groups is the next step if the margin shrinks.
- **Master diode's operating point diverged in 2 of 120 mismatch samples** (ibias at -33 kV, then
  'Timestep too small' at the initial point) in the trim bench, where the bias starts from a DC
  operating point. Fix: a `.nodeset` of ibias and vbn near the diode's voltage in the trim bench's
  decks. The link and calib decks start from a supply ramp and never met it.

## benches
- **What the SAR sees at slow exceeds 0.25 LSB** (design review R9 revised). calib now prints
  env - mean as a 0.2 us mean ending 10 ns before each of the six decision clocks
  (tie_diff_b5_mv .. tie_diff_b0_mv) and their largest magnitude (tie_diff_max_mv).
  `signoff sim signoff/auburn_demod.toml calib --corner tt,slow,fast --at vpk=0.4,1.2 -j 2
  --out build/signoff/c-cal`, 2026-12-23, lpf of commit d0ea353 (the deck then wrote calib.dat
  without `wr_singlescale`; the figures do not depend on it):

  | corner, vpk | b5 | b4 | b3 | b2 | b1 | b0 | max (mV) | LSB (mV) | max / LSB |
  |---|---|---|---|---|---|---|---|---|---|
  | tt, 0.4 | +0.011 | -0.048 | +0.007 | +0.004 | +0.004 | +0.003 | 0.048 | 0.58 | 0.08 |
  | tt, 1.2 | +0.011 | -0.064 | +0.008 | +0.004 | +0.002 | +0.002 | 0.064 | 0.58 | 0.11 |
  | slow, 0.4 | -0.198 | -0.106 | -0.002 | +0.000 | +0.001 | +0.000 | 0.198 | 0.50 | 0.40 |
  | slow, 1.2 | -0.190 | -0.131 | +0.002 | +0.003 | +0.003 | +0.004 | 0.190 | 0.50 | 0.38 |
  | fast, 0.4 | +0.008 | -0.037 | +0.005 | +0.002 | +0.001 | +0.001 | 0.037 | 0.70 | 0.05 |
  | fast, 1.2 | +0.010 | -0.050 | +0.010 | -0.006 | -0.007 | -0.005 | 0.050 | 0.70 | 0.07 |

  The LSB is the trim bench's step (0.58 / 0.50 / 0.70 mV at tt / slow / fast, comparator
  notes); the calib run cannot measure it. Code 31 and done_us 35.50 at every run. Seen on
  the waveforms (env - mean, 0.2 us means): each hyst_en and trial-bit edge kicks env - mean
  by 0.3-0.6 mV through the comparator (R15), which returns within about 1 us at tt and fast;
  at slow env still rises from start-up through the first two bits (env_settle_mv 10.0 /
  10.5 mV), and env, behind R1B and C1B, lags the tied node more than mean does, so bits 5
  and 4 read -0.2 and -0.1 mV. Tried, same run at slow, 0.4 V, on patched copies in /tmp:
  the R1 split before R18 (R1A 115 kohm, R1B 360 kohm) gives -0.153 mV at bit 5 (0.31 LSB),
  so the R18 sizing costs 0.045 mV here; a longer tie switch MT (l = 1 um, 1.5 um), to match
  mean's lag to env's, gives -0.187 and -0.174 mV; a start-up switch across RB (gate ks)
  made start-up slower (rectified carrier while it turned off slowly). Open: a faster
  start-up at slow (pending review_r9_start_up) is what would bring bit 5 under 0.125 mV.
- **Link run time 9.8 min at tt, 0.4 V, over the 8 min target** (gear, reltol 1e-4). Cause: the
  local truncation error control on the carrier; a 5 ns largest step or a looser trtol changed
  nothing (214, 220 and 210 s for the first 90 us). Fix (bench only): trapezoidal integration at
  reltol 3e-4. First 90 us at 1.2 V: gear 3e-4 180 s, trap 3e-4 117 s; against gear 3e-4 the
  trap record keeps the calibration code and done time, dout's edges within 2 ns and mean within
  0.3 mV (0.5 us averages). Gear at reltol 1e-3 was faster (101 s) but moved mean by 1.1 mV.
- **Link scorer refused a record whose time repeated** (`wrdata` at 7 digits printed two close
  points alike). Fix: 10 digits; the scorer keeps the first of equal times and fails on a time
  that goes back.
- **calib printed no code**: `let code = (vb0 > half) + ...` - in ngspice's control language a
  bare `>` redirects output. Fix: the operators gt, ge, le.
- **Trim bench DC sweeps hung** in 4 of 120 samples: a second `dc` in one ngspice process finds
  d_cosim's Icarus run finished ('This VVP simulation has already run and can not be reused').
  Fix: each sweep its own ngspice run (same circuit and seed, so the same mismatch).
- **Hysteresis read on DC sweeps came out 7.9 mV against 10.9 mV on slow ramps** at tt: in a
  bistable circuit Newton can leave a branch before its trip. The calibration-mode window (one
  operating point at each input) is read on DC sweeps; the hysteresis window on ramps.
- **The planted no-hysteresis fault crashed the trim bench** instead of failing its row: the
  static search's trip ramps (+-3 mV) could not hold a linear mode with a window of its own.
  Fix: the DC sweeps and the static ramps span the fine ramps' linear-mode window, whatever its
  width; the fault now reads hyst_mv = 0.18 mV at tt.
- **lpf and peakdet benches read at slow while env still settled from start-up** (gain 0.73,
  ripple 1.9 mV). Fix: windows moved to 26 us, and startup_us printed.
- **'timestep too small' when a modulation ramp started on the carrier's negative peak**
  (9.875 us). Fix: ramps moved by 5 ns.
- **`meas ... find v(a,b)` fails in ngspice 45.** Fix: two measures and a `let`.
- **Trim bench rate check failed in its first cut.** Cause: the check counted the fast return
  through the +-2 mV band after the output had switched. Fix: `ramp.max_rate_through` looks only
  at the one pass through the band that holds the trip.
- **R5 marginal at 0.1 mV/us**: at tt hyst_mv read 10.47, 10.16, 9.96 and 9.84 mV at 0.2, 0.1,
  0.05 and 0.025 mV/us; halving from 0.1 moved it by 0.196 mV. Fix: fine ramps at 0.05 mV/us.
- **'timestep too small' in a forced trim run** (tt, sample 1) at the comparator's flip. Cause
  (suspected): the FSM's input bridge fired an event on every dout flip while the FSM was held in
  reset. Fix: in forced runs cmp is held at 0 through bench resistors; a run that still stops
  this way is retried once with a quarter of the time step.
- **The trim bench's FSM never ran in a clone whose path held capitals** (CI in /tmp/ci.eINX:
  every trim run failed or hung, while a clone in /tmp/ci.3psf had passed). Cause: ngspice
  lowercases the netlist, d_cosim's file name with it, so `$ROOT/build/cosim/cal_fsm.vvp` could
  not be opened; with no co-simulator the mismatch runs hung. Fix: the run folder gets a link
  `cal_fsm.vvp` and the deck names it relatively (as signoff does for the link and calib decks);
  'Unable to open input file' and a co-simulator port-count mismatch in a log now fail the run.
