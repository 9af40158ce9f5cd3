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
- **env - mean before the first SAR decisions 0.40 LSB at slow** (R9 revised; calib, slow,
  tie_diff_b5_mv -0.198 mV against 0.125 mV, benches below). Cause: at slow env still rose by
  10 mV during the SAR; the gate g follows the replica through Rb Cc (1 Mohm rhigh, 1.6 us at
  slow, wcs and -40 C), and env, behind R1B and C1B, lags the tied node more than mean does.
  Fix: RB 1 -> 0.5 Mohm (l 338.1 -> 169 um); Crep kept at 0.8 pF (1.6 pF, tried, slowed the
  replica's own settling: start-up 19.0 us at slow). Patched copy at slow, 0.4 V: 0.074 mV
  (RB 0.7 Mohm: 0.081 mV). Peakdet bench after (`signoff sim signoff/auburn_demod.toml lpf
  peakdet --corner tt,slow,fast -j 2 --out build/signoff/c-blk2`): start-up 9.99 / 13.74 /
  9.88 us at tt / slow / fast (was 8.44 / 19.14 / 10.08: at tt the kick's overshoot of rep now
  reaches g, and env settles from 5 mV above by 10 us, before the SAR at 12.5 us); gain at
  0.25 / 0.4 / 1.2 V tt 0.814 / 0.851 / 0.875, slow 0.834 / 0.867 / 0.888, fast 0.766 / 0.816 /
  0.847; ripple 0.91 / 0.62 / 1.40 mV; fall slew 0.228 / 0.213 / 0.247 V/us; current 0.92 /
  0.91 / 0.94 uA. Twice the carrier reaches rep (about 45 mV at 1.2 V peak); env common mode
  moved by at most 3 mV.
- **A 1:8 PMOS feed mirror at l = 10 um settled slowly.** Cause: its own gate capacitance. Fix:
  1:4 at l = 4 um.

- **Fall slew row (design review R19) and its fault.** The row env_fall_slew holds the peakdet
  bench's fall_slew_v_per_us at 0.2 V/us or more at every corner (the model's s_fall). The
  bench read the slew between 0.1 and 0.3 V below the level before the fall; with the sink at a
  tenth, env falls about 0.02 V/us and would pass 0.3 V below only some 15 us after the step,
  past the 36 us record, so the measure would fail and void the run (a crash is no catch; by
  this arithmetic, not run). Fix: the slew is env's drop between two 0.1 us averages centred
  0.5 and 1.5 us after the step's 50% point, over that 1 us. Any sink gives a figure, and a
  fall that ends inside the window reads low, never high. On the healthy sink the window sits on
  the linear part at every corner (checked on the wrdata waveform; the slope eases from 0.23 to
  0.21 V/us at tt between 0.3 and 1.5 us after the step as pk and the sink's drain fall). Runs,
  2026-12-23, schematic peakdet and lpf:
  `signoff sim signoff/auburn_demod.toml peakdet --corner tt,slow,fast -j 2 --out build/signoff/ds-pk1`:
  0.226 / 0.212 / 0.243 V/us at tt / slow / fast (old crossing measure, same commit before the
  change, `--out build/signoff/ds-pk0`: 0.228 / 0.213 / 0.247). The row is met; the margin at
  slow is 6%.
- **The sink at a tenth** (tests/faults/peakdet_sink_tenth.patch: MS l 4 -> 36 um; an operating
  point of the mirror alone, 0.8 V on the drain, 27 C, gave 0.773 -> 0.0773 uA at tt, 0.0770 at
  ss, 0.0777 at ff). `signoff run signoff/auburn_demod.toml --only faults -j 2 --out
  build/signoff/ds-fault` planted it and ran the row: env_fall_slew 0.0191 / 0.0171 / 0.0224
  V/us at tt / slow / fast, failed at every corner (11.8, 12.4 and 10.8 times lower; the sink's current falls
  further with its drain voltage at l = 36 um). The faulted bench also read gain_1v2 0.42-0.45
  and peakdet current 0.20-0.24 uA. That run's clean reference (the whole specification on one
  core, signoff's clean-spec step) was stopped after about 15 min: at that pace it would have
  taken hours. The catch itself is shown by the faulted run above; the faults check's verdict
  comes with a whole `signoff run`. Not yet recorded: the fault's move of the model's s_fall
  and of the minimum decodable depth (pending, with the model).

- **The fall-slew window on the waveform** (`signoff sim signoff/auburn_demod.toml peakdet
  --corner tt --out build/signoff/pk-tt`, 2026-12-24, commit 4abdf69; peakdet_1v2.dat plotted
  outside the repository): after the carrier steps to 30% at 32 us, pk falls at the sink's rate
  and env follows 0.1-0.2 us behind it in a straight line from 1.06 V to about 0.45 V by 35 us;
  the 1 us window (0.5-1.5 us after the step's 50% point) lies inside that straight part, 0.94
  to 0.72 V, fall_slew_v_per_us 0.226. mean stays within 0.05 V of 1.15 V over the window.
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

- **tau2 spread across the crossings and the first scored high chip: three attempts**
  (pending crossings_passive_spread and review_r3_first_high; 2026-12-24). Reference runs on
  commit 4abdf69 (cmim C2): `signoff sim corners/crossings.toml lpf --corner
  ss_cold_fastpass,ff_hot_slowpass,ss_cold_3v6 -j 3 --out build/signoff/t2-base-x`: tau2
  14.28 / 21.47 / 20.83 us, residual 6.47 / 16.70 / 15.67% (as in the crossings table). The
  link on that commit's lpf netlist (build/base/lpf.spice from `git show 4abdf69:xschem/lpf.sch`
  through the Makefile's xschem command; a scratch configuration, build/diag-fa/diag2.toml, that
  names the lpf netlist and the deck in [vars] and otherwise equals signoff/auburn_demod.toml's
  cells): `signoff sim build/diag-fa/diag2.toml link --corner slow,fast --at vpk=0.4 -j 2
  -D lpf=build/base/lpf.spice -D deck=benches/link.sp --out build/signoff/t2-base-link`:
  chip_errors 0 / 0, delay_us 1.093 / 1.063, first_high_frac 0.797 / 0.840 at slow / fast
  (the pending row's 0.77 / 0.81 came from an earlier comparator).
  The kit's spreads (cornerRES.lib, cornerCAP.lib, cornerMOShv.lib, resistors_mod.lib,
  capacitors_mod.lib): rppd 234 / 260 / 286 ohm/sq (+-10%), +170 ppm/K; rhigh 1020 / 1360 /
  1700 (+-25%), -2300 ppm/K; rsil 6.02 / 7 / 7.98 (+-14%), +3100 ppm/K; cmim +-10%, +3.6 ppm/K;
  hv MOS oxide (toxo, also the sg13_hv_svaricap's) 1.04 at ss, 0.96 at ff. No resistor spreads
  less than rppd, so the resistor side gives nothing: a series mix that cancels rppd's
  temperature coefficient (7% of R2 in rhigh) adds 0.07 x 25% of process spread and removes
  the 2.8% of temperature, 1.53x across the crossings against 1.54x (hand figures); rsil needs
  0.7 M squares for 5 Mohm. C-V of the capacitor candidates (scratch deck build/cv/cv.py, not
  committed: 10 kHz AC at 0.2-1.3 V, tt 27 C, ss -40 C, ff 125 C, each corner with its
  passives): PMOS 10u/10u with gate on the node and source, drain and well on vdd 433-461 fF,
  flat within 2% over 0.2-1.3 V, but it hangs mean on vdd: a supply step reaches mean at about
  C2 / (C2 + R2's substrate capacitance), about 0.75, and env not at all, so a few mV of supply
  ripple becomes a differential of the order of the hysteresis; rejected. NMOS 10u/10u, gate on
  the node, the rest on vss: 117-425 fF (depleted below 0.6 V); rejected. sg13_hv_svaricap
  (n+ gate over n-well, accumulation; gates on the node, well and substrate on vss; w 9.74u,
  l 0.8u, Nx 10, 78 um2 of gate): 673 / 715 / 769 fF at 0.2 / 0.45 / 1.3 V (tt), 704 (ss, -40 C)
  and 723 fF (ff, 125 C) at 0.45 V: +-1.5% over process and temperature and -3.5% / +5% over
  env's common-mode range (0.28-1.19 V); cmim 10u/10u 151.6 fF +-10%. The kit's varactor model
  carries no gate current (0 A at 1.2 V, ff, 125 C; build/cv/leak.sp).
- **Attempt 1, not kept: C2 as six MOS varactors** (commit 364e490; lpf bench extended in
  86e22f7; both undone after the merge, so the lpf keeps its cmim C2 and its bench: the
  specification's device list, "The circuit: five blocks", names sg13_hv MOS, rppd or rhigh
  resistors and cap_cmim capacitors, and sg13_hv_svaricap is none of them). C2 = 6 x sg13_hv_svaricap w 9.74u l 0.8u Nx 7 (72.1 fF a finger at 0.5 V, tt;
  3.03 pF against the cmim's 3.00 pF), gates on mean, well and substrate on vss; R2 unchanged.
  Costs: tau2 moves with the common mode (-3.8% / +3.9% at env 0.28 / 1.18 V, tt); about
  330 um2 of gate (6 x 7 x 9.74 x 0.8 um) in silicon, where the cmim (2000 um2) lay in the
  metal stack; no supply coupling (the well is on vss, as the cmim's bottom plate was). Open:
  the specification lists the circuit's capacitors as cap_cmim; this capacitor is another
  device of the kit, so it is not kept (above). The lpf bench gained two stiff-source instances at env 0.28 and 1.18 V
  (tau2_lo_us, tau2_hi_us, residual_lo_pct, residual_hi_pct; the mid-level figures moved by
  0.3% with the added instances, the solver's step). Runs:
  `signoff sim corners/crossings.toml lpf peakdet --corner ss_cold_3v6,ff_hot_2v7,ss_cold_fastpass,ff_hot_slowpass,sf_cold,sf_hot,fs_cold,fs_hot -j 2 --out build/signoff/t2-a1-x8`
  (commit 86e22f7): every lpf and peakdet row met at the eight crossings; tau2 15.48-20.02 us
  (14.5-21), residual 7.96-14.63% (15), tau1 0.2019-0.2888 us, tau_tie 0.381-0.510 us, ripple
  at most 1.419 mV (ss -40 C bcs), fall slew at least 0.2114 V/us (ff 125 C wcs), tie_ok 1.

| crossing | ss -40 3.6 | ff 125 2.7 | ss -40 bcs | ff 125 wcs | sf -40 | sf 125 | fs -40 | fs 125 |
|---|---|---|---|---|---|---|---|---|
| tau2 (cmim, 4abdf69) | 20.83 | 14.72 | 14.28 | 21.47 | 17.4 | 17.94 | 17.4 | 17.94 |
| tau2 | 18.92 | 16.38 | 15.48 | 20.02 | 17.44 | 17.34 | 18.04 | 17.93 |
| tau2 at env 0.28 / 1.18 V | 18.27 / 19.49 | 15.69 / 17.17 | 14.95 / 15.93 | 19.17 / 21.00 | 16.84 / 17.97 | 16.64 / 18.16 | 17.41 / 18.59 | 17.19 / 18.78 |
| residual % (cmim) | 15.67 | 7.09 | 6.47 | 16.70 | 10.68 | 11.48 | 10.69 | 11.49 |
| residual % | 12.95 | 9.23 | 7.96 | 14.63 | 10.70 | 10.62 | 11.53 | 11.43 |
| residual % at 0.28 / 1.18 V | 12.08 / 13.62 | 8.33 / 10.21 | 7.30 / 8.45 | 13.45 / 15.87 | 9.90 / 11.34 | 9.67 / 11.67 | 10.69 / 12.20 | 10.43 / 12.52 |

  The spread across the crossings is now 1.29x at the bench's level (1.40x with the common
  mode's ends) against the window's 1.448x; tau2 sits 1.5% above the window's geometric centre
  with both ends counted. At ff, 125 C, wcs passives and env 1.18 V (1.2 V peak) tau2 is 21.00 us
  and the residual 15.9%: the row's level (env 0.49-0.53 V) meets 15% there, the top of the
  common mode does not. At the locked corners (`signoff sim signoff/auburn_demod.toml lpf
  peakdet --corner tt,slow,fast -j 3 --out build/signoff/t2-a1-l`, commit 364e490, and the
  extended bench `signoff sim signoff/auburn_demod.toml lpf --corner tt,slow,fast -j 1 --out
  build/signoff/t2-a1b-l`, commit 86e22f7), tt / slow / fast: tau1 0.242 / 0.278 / 0.210 us;
  tau2 17.64 / 18.92 / 16.38 us (before 17.57 / 20.83 / 14.72), at env 0.28 V 16.97 / 18.27 /
  15.69, at 1.18 V 18.33 / 19.48 / 17.17; residual 11.06 / 12.84 / 9.32% (at 1.18 V 11.92 /
  13.53 / 10.28); tau_tie 0.441 / 0.485 / 0.402 us; tie_ok 1; ripple 0.914 / 0.621 / 1.397 mV;
  fall slew 0.226 / 0.212 / 0.242 V/us; gain at 0.25 / 0.4 / 1.2 V tt 0.814 / 0.851 / 0.875,
  slow 0.834 / 0.867 / 0.888, fast 0.766 / 0.816 / 0.847; peakdet current 0.919 / 0.909 /
  0.942 uA; start-up 9.99 / 13.74 / 9.78 us (peakdet unchanged). Link at 0.4 V (comparator and
  DAC extracted; link and calib runs on 364e490 and 86e22f7, which hold the same lpf):
  `signoff sim signoff/auburn_demod.toml link --corner slow --at vpk=0.4 --out
  build/signoff/t2-a1-link-slow` and the same with fast (`--out build/signoff/t2-a1-link-fast`):
  chip_errors 0 / 0, delay_us 1.064 / 1.061 (before 1.093 / 1.063), idd_ua 9.09 / 9.14,
  first_high_frac 0.814 / 0.829 (before 0.797 / 0.840); at tt (`--corner tt --at vpk=0.4
  --out build/signoff/t2-a1-link-tt`) 0 errors, 1.020 us, 0.822; at 1.2 V peak (`signoff sim
  signoff/auburn_demod.toml link --corner slow,fast --at vpk=1.2 -j 2 --out
  build/signoff/t2-a1-link-1v2`) 0 / 0 errors, 0.811 / 0.738 us, idd 9.29 / 9.26 uA,
  first_high_frac 0.793 / 0.809. Calibration at slow (`signoff sim
  signoff/auburn_demod.toml calib --corner slow -j 2 --out build/signoff/t2-a1-calib-slow`):
  done 35.50 us, code 31 at 0.4 and 1.2 V peak, SAR input 0.060 / 0.057 mV (0.125), idd_cal
  9.42 / 9.45 uA.
- **Attempt 2: tau2 moved within its window does not reach first_high_frac 0.85.** Cause: the
  mean starts at the full carrier's level (calibration ends on an unmodulated carrier) and has
  40 us of preamble; a shorter tau2 leaves less of that start on the mean but lets it ripple
  more at the chip rate, a longer one the reverse, so the figure has a flat top. The lpf alone,
  fed at pk by the link's ideal envelope (0.4119 / 0.3767 V, 0.2 us edges, tie released at
  37.5 us), R2's ten segments scaled together (scratch script build/fh/mk.py, not committed;
  at slow its 0.811 at scale 1 stands against the link's 0.814), first_high_frac at slow:
  R2 x 0.6 0.790, x 0.7 0.810, x 0.8 0.818, x 0.85 0.819, x 0.9 0.818, x 0.95 0.815, x 1
  0.811, x 1.1 0.801, x 1.2 0.787, x 1.4 0.753; the cmim C2 (commit 4abdf69) x 0.8 0.807,
  x 0.9 0.800, x 1 0.788. At fast: x 0.85 0.818, x 0.9 0.821, x 1 0.822, x 1.1 0.819 (cmim
  0.826). The top, R2 x 0.85 (tau2 about 16.1 us at slow), in the link on a patched copy
  (ten segments l 850u): `signoff sim build/diag-fa/diag2.toml link --corner slow --at vpk=0.4
  -D lpf=build/diag-fa/lpf_r2x085.spice -D deck=benches/link.sp --out
  build/signoff/t2-a2-r2x085-slow`: first_high_frac 0.827, chip_errors 0, delay_us 1.031. Not
  adopted: the window leaves R2 x 0.97 to x 1.0 with C2 of attempt 1 (tau2 at env 0.28 V, ss,
  -40 C, bcs, reaches 14.5 us at x 0.97), where the figure moves by less than 0.005; x 0.85
  puts tau2 near 13 us at that crossing.
- **Attempt 3: a fast-acquire step started by the first modulation edge reaches 0.975**
  (diagnostic on a patched copy, not the product). Patch: an NMOS 2u/0.5u from n1 to m8 (eight
  of R2's ten segments shorted, tau about 3-3.5 us), gate on a global node fa driven by the
  deck at vdd from 70 us (the first dout fall after the preamble's first edge at 69 us) to
  85 us (three chips); lpf of commit 364e490 (build/diag-fa/lpf.spice, link deck
  build/diag-fa/link_fa.sp): `signoff sim build/diag-fa/diag.toml link --corner slow --at
  vpk=0.4 --out build/signoff/t2-a3-fa-slow`: first_high_frac 0.975 (od 16.96 mV),
  chip_errors 0, delay_us 1.042, idd_ua 9.10; at fast (`signoff sim build/diag-fa/diag2.toml
  link --corner fast --at vpk=0.4 -D lpf=build/diag-fa/lpf.spice -D
  deck=build/diag-fa/link_fa.sp --out build/signoff/t2-a3-fa-fast`) 0.957, 0 errors, 1.107 us
  (1.061 without the step; the worst edge is a fall, 1.107 against 1.061 us, its cause not
  read off the waveform). The design review's second reading (case 3) holds
  for the plan's step, which follows RESTORE at a fixed time: the carrier may stay unmodulated
  for any time after done (31.5 us in the link record), and while it does the mean equals env
  whatever tau2 is, so a step that ends before the first edge does nothing and one that lasts
  into the preamble is only a shorter tau2. It does not hold for a step started by the first
  falling dout after done, which acts on any preamble. That step is an FSM state (count three
  chips from the first falling cmp after done) and an lpf input with its own shifter and
  switch: FSM and macro ports, outside the lpf; not built.
- **An sg13_hv_pmos as C2 with its well on vss** (accumulation of the n-well under a p+ gate;
  a MOS of the specification's list, with no supply coupling): C-V on the scratch deck of
  attempt 1 with its NMOS case changed to `sg13_hv_pmos w=10u l=10u` with source, drain and well
  on vss (/tmp/cv/cv.py, not committed; 10 kHz AC), 2026-12-24: 194 / 221 / 285 / 372 fF at
  0.2 / 0.45 / 0.8 / 1.2 V at tt (189-359 fF at ss, -40 C; 202-384 fF at ff, 125 C): the surface
  is depleted below the p+ gate's flat-band voltage, so C2 would change 1.7x over env's common
  mode (0.28-1.19 V). Not usable. With the cmim C2 the pending rows crossings_passive_spread and
  review_r3_first_high stay open: within the specification's devices, the cmim's +-10% and
  rppd's +-10% set tau2's spread, and first_high_frac has a flat top near 0.82 at slow for any
  R2 (attempt 2); the fast-acquire step of attempt 3 is the measure left, and needs FSM and macro
  ports.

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

- **The comparator sheet was a grid of 60 labelled symbols with no wire** (design review R13).
  Redrawn as a circuit diagram: inputs left, out right, vdd on top, vss at the bottom, wires for
  local nets, labels for ports and long nets only, unit groups as instance arrays (M3[5:0] and
  the like: separate instances, each with its own mismatch draw). Before any circuit change the
  new netlist was compared with the old one (build/netlist/comparator.spice of commit 94d6060,
  kept outside the repository):
  `netgen -batch lvs "comparator_old.spice comparator" "build/netlist/comparator.spice comparator" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl netgen_r13.txt`
  gave "Circuits match uniquely." (30 devices and 19 nets in both after netgen's parallel
  merging; "Cell pin lists are equivalent."). The redrawn sheet at tt
  (`signoff sim signoff/auburn_demod.toml comparator_step --corner tt`): hyst_mv 10.96,
  delay_4mv_us 0.419, as before. The no-hysteresis-fingers fault patch was remade for the new
  sheet; on a patched copy `signoff sim signoff/auburn_demod.toml trim --corner tt --samples 0`
  read hyst_mv = 0.178 mV (row 6-16 mV: missed, as it must be).

- **The weakest 0.4 V edge had little margin under mismatch** (design review R14): the widest
  fast seed's falling trip lay at -8.49 mV, and the flip's kick (R15, below) pulled env - mean
  back towards the trip. Cause: A = 7/6 with load units whose area was bought against delay, and
  tn/tp driving the input gates through the pair's overlap. Fix (device list frozen in commit
  83f4d0c): PMOS cascodes MC1/MC2 (4u/0.5u, gate on vss) between the pair and tn/tp; A = 8/7
  with hysteresis, A_cal = 6/7 (M3/M4 7 units, M10/M20 6, M10h/M20h 2); units 0.5u/4.5u
  (12.5% more area); output copies M5/M6 0.3u/2.7u (the loads' W/L on 0.8 um2). At CM 0.28 V
  (0.25 V peak, slow) the pair keeps 0.18 V across it. Tried and dropped: units 0.3u/6.7u (same
  area, stronger inversion) gave 0.559 us at 4 mV, fast (gm of the loads falls with gm/Id);
  units 0.5u/4u gave slow minimum hysteresis 6.51 mV over 40 seeds (0.5u/4.5u: 6.97).
  Runs, 2026-12-23, schematic netlists:
  `signoff sim signoff/auburn_demod.toml trim --corner tt,slow,fast --samples 40 -j 3 --out build/signoff/a-trim`:
  hyst_mv 8.17..12.51 / 6.97..11.22 / 9.55..13.64 (tt / slow / fast; before 9.12..13.47 /
  7.97..12.30 / 10.46..14.53), centre_mv -1.43..0.32 / -1.37..0.62 / -1.54..0.48,
  offset_mv -2.28..2.05 / -2.23..2.05 / -2.27..2.12 (trim span +-20 mV), codes 27..36; widest
  fast falling trip -8.36 mV (before -8.49); nominal seed code 31, static_code 32.
  `signoff sim signoff/auburn_demod.toml comparator_step --corner tt,slow,fast --out build/signoff/a-step`:
  delay_4mv_us 0.421 / 0.434 / 0.462 (before 0.42 / 0.44 / 0.46), idd_cmp_ua 7.63 / 7.69 /
  7.60, hyst_mv 10.37 / 9.10 / 11.68 at CM 0.8 V.
  `signoff sim signoff/auburn_demod.toml calib --corner tt --out build/signoff/a-calib`: code 31
  at 0.4 and 1.2 V peak (trim's nominal code 31), done_us 35.50, idd_cal_ua 9.42 / 9.45.
  `signoff sim signoff/auburn_demod.toml link --corner slow --at vpk=0.4 --out build/signoff/a-link-slow`:
  chip_errors 0, delay_us 0.915 (before 0.981, the same command on commit fb4975b); the weakest
  falling edge (scored chip 18) 0.981 -> 0.822 us; the worst edge is now the first scored rise
  (chip 0, 0.936 -> 0.915 us), where env - mean is 7.8 mV at 0.6 us; idd_ua 9.09 (before 8.92).
  Not run: the link under mismatch (16 seeds at slow and fast) and the patched-copy diagnostic
  of R14, and anything on an extracted core.
- **Kickback onto env and mean** (design review R15): the bench that fitted the model drove the
  inputs through stand-in resistors and never saw it. New bench `comparator_kick` (L: steps
  through 1 kohm; F: inp = env, inn = mean of an lpf fed at pk; R: the same with its code out of
  reach, so it never flips, as the no-kick reference), steps 3, 5, 8 mV beyond each trip at CM
  0.45 V. Before (commit fb4975b) at tt: kick_env_mv 7.60 (6.1-7.6 on rising flips), kick_mean_mv
  1.20; delay_cross (from R's env - mean crossing the trip to F's dout) 1.07 / 0.73 / 0.53 us
  at 3 / 5 / 8 mV against 0.49 / 0.37 / 0.29 us through 1 kohm. Cause: tn/tp swing about 0.7 V
  at the flip and couple through the pair's gate-drain overlap into env (C1B 0.12 pF) and mean.
  Fix: the cascodes above hold the pair's drains nearly still. After, at tt / slow / fast
  (`signoff sim signoff/auburn_demod.toml comparator_kick --corner tt`, and `--corner slow,fast`):
  kick_env_mv 0.089 / 0.083 / 0.079, kick_mean_mv 0.010 / 0.009 / 0.011; delay_cross 0.63 /
  0.46 / 0.39 us at tt (slow 0.57 / 0.49 / 0.43, fast 0.71 / 0.51 / 0.40); through 1 kohm
  0.50 / 0.38 / 0.29 us at tt (slow 0.50 / 0.39 / 0.32, fast 0.55 / 0.41 / 0.32).
  Before at slow / fast (same bench on commit fb4975b): kick_env_mv 8.33 / 6.61, kick_mean_mv
  1.23 / 1.09, delay_cross at 3 mV 1.07 / 1.04 us.
- **Kickback on the extracted core** (R15; comparator and DAC from their layouts, DAC units
  l=16u; `signoff sim signoff/auburn_demod.toml comparator_kick --corner tt,slow,fast`,
  2026-12-23, commit 4eb9dd9): kick_env_mv 0.274 / 0.250 / 0.264, kick_mean_mv 0.0073 / 0.0063 /
  0.0075 at tt / slow / fast, against 7.6 and 1.2 mV before the cascodes. The wiring adds about
  0.18 mV on env; the F and R records of env - mean lie on each other. delay_cross at 3 / 5 / 8 mV:
  0.96 / 0.69 / 0.57 us at tt, slow 0.91 / 0.73 / 0.61, fast 0.96 / 0.69 / 0.56 (schematic
  0.63 / 0.46 / 0.39 at tt): the load nodes' wiring, as in the comparator delay budget.
- **tn is not lighter overall**: an AC probe at tt (CM 0.6 V, hyst_en = 0, trimdac attached)
  reads 113 fF on tn, against 114 fF before. The cascodes and smaller M5/M6 took off about 20 fF;
  the extra units (A = 8/7) and their 12.5% more area put it back. Open: the 30% extraction
  margin of R14 still has to come from the layout.
- **comparator_step read a calibration-mode window of 9.28 mV at slow** with the cascodes. Cause:
  one DC point (9.2 mV below the trip) converged falsely: tn at 0 V and the tail 0.18 V low
  while the pair still had 0.6 V across it; its neighbours were normal. Fix (bench): a lone
  point whose dout differs from both neighbours is replaced before the trip is read and counted
  in cal_dc_glitches (3 at slow: the same input in each sweep); cal_window_mv 0. The trim
  bench's DC sweeps read 0.00 mV on all 120 samples and never met it.
- **The no-hysteresis-fingers fault** remade for the frozen sheet: on a patched copy
  `signoff sim signoff/auburn_demod.toml trim --corner tt --samples 0` read hyst_mv 0.135 mV
  (row 6-16 mV: missed, as it must be).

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
  made start-up slower (rectified carrier while it turned off slowly). Fix: RB halved (see
  peakdet). After, same command with `--out build/signoff/c-cal2`:

  | corner, vpk | b5 | b4 | b3 | b2 | b1 | b0 | max (mV) | LSB (mV) | max / LSB |
  |---|---|---|---|---|---|---|---|---|---|
  | tt, 0.4 | +0.013 | -0.049 | +0.007 | +0.004 | +0.003 | +0.003 | 0.049 | 0.58 | 0.08 |
  | tt, 1.2 | +0.007 | -0.071 | +0.002 | -0.003 | -0.003 | -0.003 | 0.071 | 0.58 | 0.12 |
  | slow, 0.4 | -0.029 | -0.074 | +0.004 | -0.000 | -0.001 | -0.001 | 0.074 | 0.50 | 0.15 |
  | slow, 1.2 | -0.021 | -0.096 | +0.017 | +0.013 | +0.012 | +0.013 | 0.096 | 0.50 | 0.19 |
  | fast, 0.4 | +0.008 | -0.035 | +0.007 | +0.002 | +0.003 | +0.003 | 0.035 | 0.70 | 0.05 |
  | fast, 1.2 | -0.008 | -0.038 | +0.011 | +0.005 | +0.000 | +0.003 | 0.038 | 0.70 | 0.05 |

  Every run under 0.25 LSB; code 31, done_us 35.50, idd_cal_ua 9.20-9.38 uA. What remains
  is the kick of the bit-4 trial edge (R15), not settling. env_settle_mv (env at the first
  trial against env at done) reads 0.86 / 0.60, 1.51 / 1.74, 0.89 / 0.65 mV at tt, slow, fast
  (0.4 / 1.2 V): at slow still over the original R9's 1 mV, which the revised measure replaces.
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
- **CI over its 30 min aim (39.9 min for f596215), the trim bench its largest share** (ci_time,
  attempt 1, bench only). 120 trim samples ran about 80 s of CPU each (tt, sample 1: A, the FSM
  run, 2408 time points; B, coarse, 1328; C, fine, 3297 over four trips; D, DC, 2 x 434), against
  seven link runs of 7-10 min. Changes (commits 8c39475 and the next): the offset before trim is
  the centre of the DC sweeps' trips (exact static trips) in place of the linear-mode fine ramps,
  so run C covers the two hysteresis trips only; the DC sweeps span 1 mV either side of the
  coarse linear-mode centre (once more over the coarse trips if a sweep finds none); run B at
  reltol 1e-3 (it only places runs C and D: its trips moved by < 0.04 mV against 1e-4 on sample
  1); the fine ramps at a 1 us largest step (vd is piecewise linear; trips moved by < 1.1 uV
  against 250 ns); run A at reltol 3e-4, the link's (codes equal to 1e-4's on 6 of 6 seeds at
  tt, samples 3, 7, 11, 19, 23, 31; 2114 against 2601 points). Tried and dropped: run B with a
  1 us step as well stopped on 'Timestep too small' at ibias on sample 1 (retried at 250 ns);
  KLU in place of SPARSE on the first 50 us of the link at tt (`.option klu`): 143 s against
  147 s, the same done time and env to 0.1 uV. Same seeds, old against new (tt): sample 1
  offset 0.0609 -> 0.0501 mV, centre -0.0386 -> -0.0383 mV, hyst 12.786 -> 12.784 mV; sample 2
  offset -1.3618 -> -1.3693, centre -0.5838 -> -0.5835, hyst 11.744 -> 11.742 mV (the offset
  moves by the ramps' residual lag, 7-11 uV). Nominal seed (`signoff sim
  signoff/auburn_demod.toml trim --corner tt,slow,fast --samples 0 -j 2 --out
  build/signoff/r5-full`, 2026-12-24, commit 8c39475): hyst 10.376 / 9.103 / 11.738 mV, centre
  -0.575 / -0.489 / -0.706 mV, code 31, static_code 32, as in the CI run of f596215.
- **The new trim bench over 40 seeds a corner** (`signoff sim signoff/auburn_demod.toml trim
  --corner tt,slow,fast -j 4 --out build/signoff/trim40`, 2026-12-24, commit ecdcec3 with the
  FSM run at 3e-4; two helpers' runs shared the machine): 123 runs, 37.8 min wall, ngspice CPU
  47.5-85.6 s a sample (mean 62 s); every DC sweep found its trip in the first span, 9 of 120
  samples took a second fine pass, one a retried run. hyst_mv 8.28-12.78 / 7.05-11.42 /
  9.74-14.11 mV, centre_mv -1.25..+0.48 / -1.31..+0.24 / -1.51..+0.23 mV, offset_mv
  -3.38..+2.83 / -3.34..+2.75 / -3.39..+2.93 mV at tt / slow / fast, against 8.28-12.79 /
  7.05-11.42 / 9.74-14.11, -1.25..+0.48 / -1.31..+0.24 / -1.52..+0.23 and -3.37..+2.84 /
  -3.34..+2.75 / -3.37..+2.95 mV in the CI run of f596215 (old bench, same core).
- **CI time after the trim bench's cut: 2980 s (49.7 min)** (ci_time, attempts 2 and 3;
  `HOME=$(mktemp -d) bash .ci/run` on a clean clone of 97c7116 beside a copy of shared/,
  2026-12-24 03:16-04:06 UTC, nothing else running): spec stage 2596 s, faults 329 s, the two
  drawn blocks' configurations under 1 min. Job times read off the run folders: six link runs
  832-1170 s from the start, the 0.25 V link 647 s from minute 32, 123 trim samples until
  minute 28 (nominal seeds 74-89 s of CPU with the static search), six calib runs 352-527 s from
  minute 27, the model bench 789 s from minute 28 (1970 s of ngspice over four at once), the
  flow 367 s. About 19,500 core-seconds on 8 cores, so the stage is CPU-bound near 2440 s.
  Attempt 2: the model bench moved to the head of signoff/auburn_demod.toml's benches, so that
  the longest job would start first; it did not (the sign-off orders its jobs by row; the model
  and the 0.25 V link started last). Attempt 3, KLU: above (no gain). What remains is the
  link's record, which the specification fixes (16 bits after calibration and a 4-bit
  preamble), and the calib runs at gear, reltol 1e-4. The run of f596215 on the previous
  machine took 2393 s with more trim CPU; there a link run on the extracted core took 7-10 min,
  here 11-19.5 min.
- **CI of f182e5c failed on a time-out** (clean clone, 2026-12-24 05:08-06:04 UTC, nothing else
  running; documents only changed since 97c7116): the link at tt, 1.2 V peak had not finished
  after the bench's 20 minutes, so chip_errors, delay and supply_current had no value there
  (SIGNOFF FAIL, spec 13 of 17; faults 3 of 3). In the green run of 97c7116 the same run took
  1029 s and the slow 1.2 V one 1170 s, under 20 min by 30 s. Cause: on 8 cores loaded by the
  sign-off's own jobs (the model bench adds four ngspice) a link run's time varies by 20% and
  more. Fix (configuration only): the link bench's time-out 30 min (commit f718be2). Not yet
  confirmed by a whole CI run.
- **The no-hysteresis fault crashed the new trim bench again** (its static search: "expected one
  rising and one falling trip, found 1 and 0" at code 23), on a patched copy of commit 1445c5b
  (`signoff sim signoff/auburn_demod.toml trim --corner tt --samples 0`, 2026-12-24). Cause: the
  static trip ramps spanned 3 mV plus the DC sweeps' calibration-mode window, and in a bistable
  circuit the DC sweeps read the window narrow (7.44 mV here), where the fine ramps it replaced
  had read it whole. Fix: when the calibration-mode window exceeds 0.05 mV (a latch left), the
  static ramps span 3 mV plus the coarse linear-mode window, which bounds the trips from
  outside. The same run after: hyst_mv 0.142 mV (row 6-16 mV: missed, as it must be),
  cal_window_mv 7.44, static_code 24, 159 s of CPU. The fault's layout hunk was also remade for
  the compact comparator's device list (it no longer applied).
- **R5 on the drawn core and the new trim bench**: the same at half the fine rate (0.025 mV/us;
  a scratch copy of the configuration, build/trim_half.toml, whose trim command adds
  `--half-rate`; `--out build/signoff/r5-half`): hyst 10.199 / 8.940 / 11.551 mV, so halving the
  rate moves it by 0.177 / 0.163 / 0.187 mV at tt / slow / fast (< 0.2 mV).

## layout
- **trimdac sheet redrawn as a circuit diagram (R13)**, 2026-12-23: reference on the left, bit
  columns (switch pair, inverter, unit array MUk[2^k-1:0]) to the right, tp and tn to the ports on
  the right, vdd top, vss bottom. Before the change, the old netlist was kept at
  /tmp/lay/trimdac_old.spice and compared with the new one from `make netlist`:
  `netgen -batch lvs "old.spice trimdac" "build/netlist/trimdac.spice trimdac"
  $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl out.txt`: "Circuits match uniquely"
  (113 devices, 30 nets after merging in both). Internal net names (pr, sr1-3, vbd, u0-u5, ud,
  tb0-tb5) are kept by wire labels; unit devices are now named MUk[i] and MD[i].
- **trimdac drawn** (`layout/trimdac.tcl`, `make layout`): rows of the kit's devices from Magic's
  sg13g2 generators, each in its own guard ring, rings abutted; metal2 stubs from drain, gate and
  source up (ring via down) to metal3 tracks in the channels between rows; metal4 spines on the left
  join a net's tracks. The 63 units, the fixed unit and the 18 reference diodes sit in one 4 x 21
  array of point-symmetric pairs (bit 0 and the fixed unit at the centre, two spare dummies at the
  far corners, each bit's pairs spread evenly over the distances from the centre), turned upright
  (drain up, source strapped to the ring), with a dummy at each row end and a dummy row above and
  below (56 dummies, D = G = S = vss). tp and tn are one pair of metal3 tracks of equal length, one
  track apart, only as long as the switch row.
  `signoff run signoff/trimdac.toml` (2026-12-23): drc no violation, lvs 113 devices and 12 ports
  match, area 8613 um2 (66 x 130 um), wiring 1065 fF (597 fF of it on vbd, a bias node), tp 6.7 fF
  and tn 9.8 fF of wiring (`make layout`, build/extracted/trimdac.spice), DNL row -0.741 LSB worst
  over 20 seeds at tt on the extracted netlist; the layout fault is caught by lvs.
  Drawing: [trimdac_layout.png](trimdac_layout.png), rendered by `scripts/layout_png.py`
  (`make layout-png`; the script's name is in the picture and in its Software field).
- **First drawing 16000 um2 (166 x 97 um)** with the 6 x 14 array lying flat: the channels of nine
  tracks ran the array's full 150 um width. Fix: the units turned upright (gate length vertical),
  the array 4 x 21; area 8613 um2.
- **DRC on the first drawing: pSD space to the NFET gate 0.22 um (pSD.j, 151 places)**. Cause: with
  the gate contact only on top (topc 1, botc 0) the generator draws the guard ring's bottom tap too
  close to the gate. Fix: contacts on both ends (topc 1, botc 1); the lower gate bar of the short
  (l = 0.5 um) gates is widened to the metal2 minimum area (M2.d).
- **Metal2 bars of the ring taps 0.2 um apart between abutted devices (M2.b) and a 0.1 um metal1
  notch at each abutment (M1.b)**. Cause: the generator's via bar on the bottom ring (viagb) stops
  short of the ring's end. Fix: no via bar; one via1 a row on the ring's left corner, with a
  metal1 patch that reaches the ring's side.
- **DNL bench: the DAC was dead in seed 20 at tt** (lsb 3.6e-5 nA): the master bias diode's
  operating point diverged, as met in the trim bench. Fix: `.nodeset v(ibias)=0.85 v(vbn)=0.85`.
- **DNL at tt, 20 seeds** (`signoff sim signoff/trimdac.toml dnl --corner tt --schematic`):
  -0.81 LSB worst on the schematic, -0.53 and -0.74 on the extracted netlists of the first and the
  upright drawing; the seeds draw device by device in the netlist's order, so each set is a
  different set of dies. The nominal DNL is at most 0.07 LSB
  at the three corners (`--samples 0`), so the spread is mismatch: about 3% a unit, and the worst
  steps are at codes 8k (bit 3 against bits 0-2). A seed below -1 LSB would make the DAC
  non-monotonic; more unit area is the lever if a larger run meets one.
- **DNL below -1 LSB at slow once the bench read the right output voltage** (2026-12-23). The DNL
  bench held tp and tn at the load-node voltage (0.75 V at tt), but since the DAC sinks at the
  pair's drains it sees the cascodes' sources (1.33-1.39 V). With a replica cascode (w=4u l=0.5u,
  gate at vss) in the bench, on the extracted netlist, 20 seeds: -1.073 LSB at slow (2 seeds below
  -1 LSB: not monotonic), -0.83 at tt, -0.72 at fast (`signoff sim signoff/trimdac.toml dnl
  --corner slow`). Cause: 8 um2 units, about 3% a unit. Fix: units and reference diodes
  w=1u l=16u (16 um2; same W/L, so the same I_u, with more overdrive). Then -0.502 / -0.438 /
  -0.355 LSB at slow / tt / fast over the same 20 seeds; `signoff run signoff/trimdac.toml`: drc no
  violation, lvs match, the layout fault caught, area 11810 um2.
- **DNL curves of the drawn DAC read off the CI run of 97c7116** (build/signoff/trimdac/spec/dnl,
  20 seeds at tt, the bench's iout over the 64 codes plotted outside the repository): the sink
  current falls in a straight line from about +0.9 to -0.9 uA (tp - tn), every seed monotonic;
  the DNL steps sit at the binary carries, the largest at code 32 (bit 5 against bits 0-4: worst
  -0.438 LSB, seed 3; -0.428, seed 19), then at 16 and 48 (-0.41, seed 17) and the multiples of 8,
  as unit mismatch gives; between carries within +-0.1 LSB.
- **comparator drawn** (`layout/comparator.tcl`, on the device list frozen in 83f4d0c): the input
  pair as an ABBA row (M1 M2 M2 M1) with a pmos dummy at each end, its gates taken down to inp and
  inn tracks under the row (the nets env and mean stay below the pair; tp and tn run above it),
  the cascodes MC1/MC2 in the same row; the 30 load and cross fingers (M3/M4 x 7, M10/M20 x 6,
  the hysteresis fingers M10h/M20h x 2) upright in one interdigitated row with a dummy at each end:
  the right half mirrors the left with tn and tp exchanged, so the centroids of M10 and M20 sit at
  the row's centre and M3, M4 within 0.07 of a pitch, the hysteresis fingers within 0.5; the
  output stage, bias, switches and level shifter in an nmos and a pmos row above. tp and tn leave
  the cascodes' drains on a metal4 pair of equal length. R0 (rppd) is read back from a GDS that
  holds its EXTBlock (Magic writes none; without it lvs finds no resistor).
  `signoff run signoff/comparator.toml` (2026-12-23): drc no violation, lvs 59 devices and 11 ports
  match, area 5685 um2 (77 x 74 um), wiring 485 fF; hysteresis on the extracted netlist 10.36 /
  9.09 / 11.64 mV at tt / slow / fast (row 6-16 mV; the schematic read 10.79 mV at tt).
  Drawing: [comparator_layout.png](comparator_layout.png), rendered by `scripts/layout_png.py`.
- **tp and tn carry 64-67 fF of wiring each, against the 5 fF the schematic estimated**
  (`signoff extract signoff/comparator.toml comparator`, build/extracted/comparator.spice: tn 66.9 fF,
  of it 40.7 to vss and 18.6 to tp; tp 63.7 fF). Cause: every one of the 30 fingers of w = 0.5,
  l = 4.5 um touches tp or tn, by drain or gate, so each node has about 20 metal2 stubs of 3-5 um
  and a metal3 track across the 55 um row; metal2 alone gives about 15 fF a node to substrate. The
  first drawing, with the fingers lying flat in a 151 um row, had 105 and 90 fF. Steps taken:
  fingers upright, long gates contacted on a third of their length (polycov 30), diode fingers'
  gates joined to their drains beside the device, tp and tn rising at the cascodes instead of on
  the left, empty tracks beside them. A flat Magic extraction of variants (not committed) showed
  where the rest sits: without the load row tn has 16 fF and tp-tn 1.6 fF; the 16 cross and
  hysteresis fingers' gates (poly heads and contact bars on both sides of each 4.5 um gate) hold
  about 24 fF a node, and a metal3 gate track over the row in place of their stubs saved nothing;
  one gate contact instead of two would save about 7 fF a node but needs the guard rings
  redrawn (pSD.j). Still open: the load nodes' budget (130 fF with the DAC) is exceeded; fewer,
  shorter load fingers are the lever (design, not layout).
- **out had 28.7 fF, 10.5 of it to pb** (the tail's bias) from neighbouring tracks, and pm 9.8 fF to
  pb. Fix: out and pm on tracks and spines with empty neighbours: out 11.3 fF, pm-pb gone.
- **Comparator delay on the drawn core: 0.98 / 0.85 / 1.21 us at 4 mV beyond the trip**
  (tt / slow / fast; the schematic gives 0.39 / 0.40 / 0.43 us, budget 0.5 us). Run: the
  comparator_step bench of signoff/auburn_demod.toml through a scratch copy (build/lay_ext.toml)
  with layout keys for comparator and trimdac, `signoff sim build/lay_ext.toml comparator_step
  -j 2 --corner tt,slow,fast` against the same with `--schematic`, 2026-12-23 (before out and pm
  got their empty neighbours: 1.03 / 0.88 / 1.27 us). Cause: the load nodes' wiring above. Not
  mended here: the link and its delay row are expected to fail on the extracted core until the
  load nodes shrink.
- **trimdac DNL is near its row**: the worst of 20 seeds at tt read -0.53, -0.74 and -0.83 LSB on
  three extracted netlists whose device order differed (each a different set of 20 dies), -0.81 on
  the schematic. A larger population will hold non-monotonic dies; more unit area (or stronger
  inversion) is the lever.
- **Comparator delay on the drawn core, where it goes** (2026-12-23, `signoff sim
  signoff/auburn_demod.toml comparator_step --corner tt,slow,fast`, extracted core; `--schematic`
  for the schematic): 4 mV delay 0.98 / 0.85 / 1.21 us extracted against 0.39 / 0.40 / 0.43 us on
  the schematic. Cause, from scratch decks with capacitors removed (tt): the low load node starts
  at 0.07 V and slews to about 0.8 V on about 0.3 uA; on it hang the comparator's wiring (tn 66.9,
  tp 63.7 fF, h10/h20 18-24 fF) and, through the DAC's switches (in triode while the node is low),
  the DAC's unit nodes u0-u5, ud (42-128 fF of wiring each). Comparator caps removed: 0.66 us; DAC
  unit-node caps removed: 0.74 us; both: 0.38 us. Fix (part): the DAC sinks at the pair's drains
  (ports dp, dn, cascode sources), where its switches stay saturated: 0.70 / 0.72 / 0.71 us
  (`--out build/signoff/d-step-dac`, `d-step-dacf`). Still open: the comparator's own load-node
  wiring (compact load row, or smaller load fingers at a cost in matching).
- **Load nodes' wiring cut on the drawn comparator, 4 mV delay 0.70 -> 0.47 us at tt**
  (pending row budget_comparator_delay_drawn; 2026-12-24, branch cmp-compact; device list and
  sizes of the schematic unchanged). Figures of each step: tp and tn wiring from
  build/extracted/comparator.spice after `make layout`; `signoff run signoff/comparator.toml`
  (drc, lvs, hysteresis row); delay from `signoff sim signoff/auburn_demod.toml comparator_step
  --corner C --out build/signoff/NAME` (delay_4mv_us, the worse of rise and fall). Before (commit
  4abdf69): tp 63.7 fF (39.9 to vss, 18.6 to tn), tn 66.9 fF, h10 18.0, h20 24.4, out 11.3,
  pm 17.7 fF, wiring 490 fF, area 5685 um2; delay 0.700 us at tt (rise 0.700, fall 0.604),
  hyst_mv 10.63 (`--out build/signoff/base`). The rising edge is the slow one throughout: it
  waits on tp (tp drives M6 -> pm -> M7/M8 -> out) and on out itself.
  Where it goes, from scratch copies of a run folder (cells.spice with the comparator's wiring
  capacitors edited, `ngspice -b run.sp` with the kit's OSDI models, tt), a delay change per fF
  removed: tp to tn 5.5 ns/fF, out 4.4, tp to vss 2.3, h10 2.2, pm 0.9, tn to vss 0.4. A
  single finger extracted alone: its gate holds 1.95 fF in its own ring with a 30% contact at
  each end, 0.94 fF ringless with one minimum contact, 0.77 fF with none (the 4.5 um poly heads
  beyond the 0.5 um channel); two ringless fingers side by side couple 0.33 fF gate to gate at
  1.26 um pitch (poly 0.21 um apart), 0.16 fF at 1.5 um.
  - Attempt 1 (commit 8986c3f): the 32 load fingers ringless (one minimum gate contact each, on
    the right) in one shared guard ring, 1.26 um pitch (was 1.68), row 42 um long (was 54); the
    interdigitation regrouped so fingers gated by the same node sit side by side (left half
    M4 M20 M4 M20h M10h M3 M10 M3 M3 M10 M3 M10 M20 M20 M4, was M20 M10 M20 M10 M4 M10 M3 M20
    M3 M4 M3 M4 M10h M20h M3; right half still the mirror with tp and tn exchanged, a dummy at
    each end): 5 of 31 poly gaps lie between tp and tn instead of 29. With the old order in the
    shared ring tp read 50.4 fF with 21.9 to tn (extraction only). tp 40.7 fF (23.1 to vss,
    11.8 to tn), tn 42.9, h10 19.2, h20 25.5, wiring 451 fF; signoff run PASS (first DRC runs: M1.b,
    M2.b and V2.b where the ring's body stub met the nmos row's, then V1.c1 and M1.b at its via;
    fixed by taking the body stub up from the ring's top side at the x of the nmos row's body
    stub, on a wider metal1 patch), area 5685 um2 (the cell's width is the pmos row's); delay 0.627
    us at tt (fall 0.532), hyst_mv 10.57 (`--out build/signoff/a1-step`).
  - Attempt 2 (commit ac2f8a6): tp and tn on metal3 over the fingers (tp above the drain pads,
    tn at a quarter of the gate from its top) instead of channel tracks, so each finger meets
    them through a short stub; the switches MS10/MS20 take their sources down to h10 and h20
    (no metal4 spines for them, vss track between them). tp 37.3 fF (22.3 to vss, 8.9 to tn),
    tn 35.8, h10 4.5, h20 4.6, wiring 415 fF; signoff run PASS, area 5460 um2; delay 0.521 us at
    tt (fall 0.415), hyst_mv 10.47 (`--out build/signoff/a2-step`). On its netlist: without tp
    to tn 0.471 us, without tp to vss 0.470, without tn to vss 0.513, without h10/h20 0.508.
    A crop of the load row (Magic, flat, outside the row erased) put 7.2 fF of tp to tn in the
    row: 2.2 from tn drain stubs stepping down over the tp gates of M20, 1.9 from the poly gaps,
    the rest from the metal3 tracks and their crossings.
  - Failed step (not committed): both tracks above the drain pads (tn 1 um above tp), per-block
    metal2 gate straps; tp 35.6 fF (8.1 to tn) but tn 37.6 and h10 to tn 2.0 (h10's channel
    track beside tn's row track): 0.527 us at tt (`--out build/signoff/a3a-step`). Cause: Magic's
    metal3 sidewall term is 37.7 aF/um / (spacing - 0.045 um), 57 aF/um at 0.7 um, so the
    parallel tracks cost more than the stubs they saved.
  - Attempt 3 (commit fb190fa): tp alone on a row track just above the drain pads; tn the top
    track of the channel above, 2.9 um from tp, with h10 (on tp through its switch) next to tp
    and h20 next to tn; one metal2 gate strap at mid-height over each block of same-gated
    fingers, one riser a block (an M4 gate column on tp blocks, an M3 drain column on tn
    blocks, M3 drains going down over their own tn gates); M5/M6 with minimum gate contacts
    (their gates 2.0 -> 1.0 fF each). tp 33.4 fF (20.7 to vss, 5.7 to tn), tn 38.8, h10 5.5, h20
    7.2; first signoff run failed DRC (M2.b, V2.b: a body stub of the nmos row 0.05 um from a
    dummy's vss stub; M2.d: the unused lower gate pads of M5/M6), fixed by the nmos row's start
    (1.3 um) and a metal2 fill on those pads, then PASS, area 5552 um2; delay 0.502 / 0.519 /
    0.517 us at tt / slow / fast (`--corner tt,slow,fast -j 3 --out build/signoff/a3-step3`),
    hyst_mv 10.45 / 9.16 / 11.83. On its netlist at tt: without out's wiring 0.453 us, without
    pm's 0.478, without tp's 0.407.
  - Attempt 4 (commits f3071e3, 74df10e): the output stage's wiring. out and pm with two empty
    tracks beside them and their spines three pitches apart; the mirror M7/M8 first in the pmos
    row; long gates (l >= 2 um) with a minimum contact at each end; then out and pm rise on
    metal4 at the drains of M5_0 and M6_0 (nmos row M6 M5 M5 M6, still common-centroid) instead
    of on the left, so neither runs a track across the cell. out 11.1 -> 10.0 -> 7.1 -> 5.3 fF,
    pm 17.5 -> 15.3 -> 12.4 -> 10.5 fF; delay at tt 0.495 before M7/M8 moved (not committed,
    `--out build/signoff/a4-step`), 0.483 (`a4b-step`), 0.475 us (`a4c-step`); the last at slow / fast 0.502 / 0.483 us
    (`--corner slow,fast -j 2 --out build/signoff/a4c-step2`); signoff run PASS, area 5551 um2.
    Tried and dropped (extraction only): the tp row track over the ring's top, tp 35.1 fF.
  - Attempt 5 (commit 2fc99e8, kept): extra space where a tp-gated finger meets a tn-gated
    one, 0.4 / 0.2 / 0.4 / 0.2 / 0.4 um left to right (0.4 = 2 x 0.2 keeps the centroids of
    M10 and M20 exact); tp row track 0.05 um lower (off the ring's metal1). tp 32.4 fF (21.0 to
    vss, 4.6 to tn, 2.4 to h10), tn 38.1 (23.7 to vss), h10 5.5, h20 7.4, out 5.4, pm 10.5,
    wiring 416 fF; `signoff run signoff/comparator.toml`: SIGNOFF PASS (drc no violation, lvs
    match, hysteresis row 8.96 mV), area 5551 um2 (71.8 x 77.2 um). Delay 0.471 / 0.497 / 0.479
    us at tt / slow / fast (fall 0.383 / 0.368 / 0.395), hyst_mv 10.44 / 9.16 / 11.82
    (`signoff sim signoff/auburn_demod.toml comparator_step --corner tt,slow,fast -j 3 --out
    build/signoff/a5-step`); `comparator_kick --corner tt --out build/signoff/a5-kick`:
    kick_env_mv 0.053, kick_mean_mv 0.0069. Load row's matching, from the placed fingers
    (build/layout/comparator.mag): centroids of M10 and M20 at the row's centre, M3 and M4 0.061
    um off it (was 0.07 of a 1.68 um pitch, 0.12 um), M10h and M20h 0.83 um off (was 0.84 um),
    second moments about the centre equal for M10/M20 (88.9 um2) and M3/M4 (142.7 um2), a dummy
    at each end, one guard ring round the row. `signoff sim signoff/auburn_demod.toml trim
    --corner slow --samples 40 -j 3 --out build/signoff/a5-trim` (21 min wall): hyst_mv 6.73 to
    11.78 over the 40 seeds (sigma 1.17; row 6-16 mV), nominal 8.99, centre_mv -1.06 to 0.32,
    codes 27-36, done_us 35.50-35.53 (before, on commit 4abdf69: 7.05-11.42 mV; the extracted
    netlist's device order changed, so each seed is another die). `signoff sim
    signoff/auburn_demod.toml link --corner slow --at vpk=0.4 --out build/signoff/a5-link`:
    chip_errors 0, delay_us 0.961 (rise 0.961, fall 0.862; before 1.093), idd_ua 9.09. At the
    eight crossings (`signoff sim corners/crossings.toml comparator_step --corner
    ss_cold_3v6,ff_hot_2v7,ss_cold_fastpass,ff_hot_slowpass,sf_cold,sf_hot,fs_cold,fs_hot
    --samples 0 -j 3 --out build/signoff/a5-cross`): 0.556 / 0.490 / 0.497 / 0.479 / 0.464 /
    0.540 / 0.434 / 0.513 us in that order (before 0.63-0.79 us): still over 0.5 us at ss -40 C
    3.6 V, sf 125 C and fs 125 C, where the rising edge (tp, then out) is the slow one. Margin at
    the locked slow corner is 3 ns. Next levers, by the scratch figures above: out's last 5.4 fF
    (4.4 ns/fF), tp to tn 4.6 fF (5.5 ns/fF), the 15 tp-gated poly heads (about 0.8 fF each,
    fixed by l = 4.5 um unless the contact head is drawn narrower than the gate).
  - Kickback on the compact layout (R15; `signoff sim signoff/auburn_demod.toml comparator_kick
    --corner slow,fast -j 2 --out build/signoff/kick-sf`, 2026-12-24, after the merge):
    kick_env_mv 0.052 / 0.043, kick_mean_mv 0.0059 / 0.0071 at slow / fast (tt 0.053 / 0.0069,
    above; before 0.27 / 0.25 / 0.26 mV on env); delay_cross at 3 / 5 / 8 mV 0.64 / 0.55 / 0.47 us
    at slow and 0.66 / 0.49 / 0.41 us at fast (before 0.91 / 0.73 / 0.61 and 0.96 / 0.69 / 0.56).
## crossings (design review R16)
`make crossings` (corners/crossings.toml: `signoff sim corners/crossings.toml peakdet lpf
comparator_step shifters calib trim --corner <the eight> --samples 0 -j 2 --out
build/signoff/crossings`), once, 2026-12-23, on the comparator and DAC of commit 94d6060 and
the lpf of commit d0ea353; 22 min wall, 41 min CPU; the make exits 1 because two rows miss.
After RB was halved (commit 0cfb2ac) peakdet, lpf and calib ran again at the eight crossings
(`signoff sim corners/crossings.toml peakdet lpf calib --corner <the eight> --samples 0 -j 2
--out build/signoff/crossings2`); the table takes those three benches from that run and the
rest from the first. The trim bench still drives its inputs through 475 and 125 kohm (the
lpf before R18; now 560 and 102 kohm). Crossings (unstated choices in the configuration):
ss -40 C 3.6 V vddl 1.08 wcs; ff 125 C 2.7 V vddl 1.08 bcs; ss -40 C 2.7 V vddl 1.08 with bcs
passives; ff 125 C 3.6 V vddl 1.32 with wcs passives; sf and fs at 2.7 V, vddl 1.08, typical
passives, -40 and 125 C. Nominal seed; calib at 0.4 / 1.2 V peak.

| row (limit) | ss -40 3.6 | ff 125 2.7 | ss -40 bcs | ff 125 wcs | sf -40 | sf 125 | fs -40 | fs 125 |
|---|---|---|---|---|---|---|---|---|
| env_gain_0v25 (0.75..) | 0.8381 | 0.7636 | 0.821 | 0.7832 | 0.8315 | 0.7632 | 0.8343 | 0.7709 |
| env_gain_0v4 (0.75..) | 0.8682 | 0.8157 | 0.854 | 0.8326 | 0.8627 | 0.8255 | 0.8634 | 0.826 |
| env_gain_1v2 (0.75..) | 0.8894 | 0.8469 | 0.87 | 0.8708 | 0.8813 | 0.8637 | 0.8804 | 0.8626 |
| env_cm_low (0.2..) | 0.299 | 0.3313 | 0.2761 | 0.3547 | 0.2889 | 0.2989 | 0.3114 | 0.3224 |
| env_cm_high (..1.3) | 1.158 | 1.148 | 1.121 | 1.191 | 1.142 | 1.13 | 1.164 | 1.153 |
| env_ripple (..1.5) | 0.6158 | 1.395 | 1.417 | 0.6226 | 0.9249 | 0.8861 | 0.9356 | 0.8992 |
| env_fall_slew (0.2..) | 0.2123 | 0.2468 | 0.2481 | 0.2114 | 0.229 | 0.2276 | 0.2292 | 0.2278 |
| peakdet_current (..1) | 0.9087 | 0.9405 | 0.9043 | 0.9414 | 0.9039 | 0.9391 | 0.905 | 0.9405 |
| peakdet_start_up (none) | 12.89 | 10.63 | 18.53 | 13.38 | 12.84 | 11.73 | 10.44 | 9.437 |
| tau1 (0.2..0.29) | 0.2809 | 0.2071 | 0.2018 | 0.2888 | 0.2384 | 0.2447 | 0.2389 | 0.2452 |
| tau2 (14.5..21) | 20.83 | 14.72 | 14.28 | 21.47 | 17.4 | 17.94 | 17.4 | 17.94 |
| tau_tie (..1) | 0.5193 | 0.3733 | 0.3584 | 0.5384 | 0.4357 | 0.4552 | 0.4352 | 0.4541 |
| mean_residual (..15) | 15.67 | 7.088 | 6.471 | 16.7 | 10.68 | 11.48 | 10.69 | 11.49 |
| tie_switch (1..) | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| comparator_delay_4mv (..0.5) | 0.4917 | 0.4461 | 0.4355 | 0.4602 | 0.4067 | 0.4787 | 0.3835 | 0.464 |
| comparator_hysteresis_step (6..16) | 9.659 | 12.66 | 9.758 | 12.28 | 9.448 | 13.15 | 9.563 | 13.17 |
| comparator_cal_window (..0.05) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_current (..8) | 7.526 | 7.414 | 7.382 | 7.53 | 7.407 | 7.388 | 7.413 | 7.393 |
| shifters (..0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hysteresis (6..16) | 9.601 | 12.46 | 9.685 | 12.11 | 9.387 | 12.95 | 9.497 | 12.96 |
| window_centre (-3..3) | -0.04293 | -0.03592 | -0.04537 | -0.02981 | -0.04565 | -0.04252 | -0.04257 | -0.03701 |
| trim_code (none) | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| calibration_time (..40) | 35.5/35.5 | 35.5/35.5 | 35.5/35.5 | 35.5/35.5 | 35.5/35.5 | 35.5/35.5 | 35.5/35.5 | 35.5/35.5 |
| calib_code (none) | 31/31 | 31/31 | 32/31 | 31/31 | 31/31 | 31/31 | 31/31 | 31/31 |
| calib_current (..12) | 9.345/9.388 | 9.233/9.242 | 9.184/9.191 | 9.419/9.438 | 9.202/9.239 | 9.221/9.241 | 9.208/9.239 | 9.228/9.243 |
| sar_input (..0.125) | 0.04116/0.05103 | 0.03863/0.04626 | 0.01226/0.07815 | 0.05275/0.08143 | 0.06053/0.08242 | 0.05078/0.06491 | 0.05956/0.07898 | 0.0481/0.06924 |

- **tau2 outside 14.5-21 us at two crossings: 14.28 us (ss, -40 C, bcs passives) and 21.47 us
  (ff, 125 C, wcs passives).** Cause: rppd (+-10%) and cmim (+-10%) spread tau2 1.49x, and
  rppd's +170 ppm/K adds 2.8% between -40 and 125 C: 1.50x across the crossings against the
  window's 1.448x. The locked corners pair bcs with 125 C and wcs with -40 C, where the
  temperature partly cancels the passives (1.41x). tau2 is centred (geometric mean 17.51 us
  against the window's 17.45 us), so no R2 or C2 size meets both ends. Not mended: a C2 or R2
  with less spread, or a budget re-derived for the crossings, is the lead's decision.
- **Residual 40 us after release over the plan's 15%: 16.7% (ff, 125 C, wcs) and 15.7% (ss,
  -40 C, 3.6 V, wcs).** Same cause: tau2 at the wcs crossings is 20.8-21.5 us; 15% needs about
  20.4 us. Not mended (tied to the tau2 window above).
- Met with the least margin: tau1 0.2018 us (ss, -40 C, bcs) and 0.2888 us (ff, 125 C, wcs)
  against 0.2-0.29; env gain at 0.25 V 0.763 (sf, 125 C) against 0.75; env fall slew 0.211 V/us
  (ff, 125 C, wcs) against 0.2; comparator delay at 4 mV 0.492 us (ss, -40 C, 3.6 V) against
  0.5. Start-up of env to 1 mV is longest at ss, -40 C, bcs (18.5 us; 21.5 us before RB was
  halved), yet the SAR input reads at most 0.082 mV at any crossing.
- Comparator, DAC and calibration meet every row at every crossing at the nominal seed: window
  9.39-12.96 mV (widest at fs, 125 C; the review's hand estimate for that crossing was 15.3 mV
  before mismatch), centre within 0.05 mV, trim code 32 and calib code 31 (32 once, ss -40 C
  bcs at 0.4 V) everywhere, done at 35.5 us.

- **Crossings on the drawn core** (`make crossings JOBS=2`, 2026-12-23, commit 4eb9dd9 with the
  DAC units at l=16u: comparator and DAC from their extracted layouts, peakdet, lpf and outbuf
  schematics; every bench at the eight crossings, nominal seed; the make exits 1 because rows
  miss). The peakdet and lpf figures are those of the run above (same schematics, same seed).

| row | ss -40 3.6 | ff 125 2.7 | ss -40 bcs | ff 125 wcs | sf -40 | sf 125 | fs -40 | fs 125 |
|---|---|---|---|---|---|---|---|---|
| env_gain_0v25 | 0.8381 | 0.7636 | 0.821 | 0.7832 | 0.8315 | 0.7632 | 0.8343 | 0.7709 |
| env_gain_0v4 | 0.8682 | 0.8157 | 0.854 | 0.8326 | 0.8627 | 0.8255 | 0.8634 | 0.826 |
| env_gain_1v2 | 0.8894 | 0.8469 | 0.87 | 0.8708 | 0.8813 | 0.8637 | 0.8804 | 0.8626 |
| env_cm_low | 0.299 | 0.3313 | 0.2761 | 0.3547 | 0.2889 | 0.2989 | 0.3114 | 0.3224 |
| env_cm_high | 1.158 | 1.148 | 1.121 | 1.191 | 1.142 | 1.13 | 1.164 | 1.153 |
| env_ripple | 0.6158 | 1.395 | 1.417 | 0.6226 | 0.9249 | 0.8861 | 0.9356 | 0.8992 |
| env_fall_slew | 0.2123 | 0.2468 | 0.2481 | 0.2114 | 0.229 | 0.2276 | 0.2292 | 0.2278 |
| peakdet_current | 0.9087 | 0.9405 | 0.9043 | 0.9414 | 0.9039 | 0.9391 | 0.905 | 0.9405 |
| peakdet_start_up | 12.89 | 10.63 | 18.53 | 13.38 | 12.84 | 11.73 | 10.44 | 9.437 |
| tau1 | 0.2809 | 0.2071 | 0.2018 | 0.2888 | 0.2384 | 0.2447 | 0.2389 | 0.2452 |
| tau2 | 20.83 | 14.72 | 14.28 | 21.47 | 17.4 | 17.94 | 17.4 | 17.94 |
| tau_tie | 0.5193 | 0.3733 | 0.3584 | 0.5384 | 0.4357 | 0.4552 | 0.4352 | 0.4541 |
| mean_residual | 15.67 | 7.088 | 6.471 | 16.7 | 10.68 | 11.48 | 10.69 | 11.49 |
| tie_switch | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| comparator_delay_4mv | 0.7797 | 0.7167 | 0.7163 | 0.71 | 0.6752 | 0.7908 | 0.6349 | 0.7508 |
| comparator_hysteresis_step | 9.415 | 12.12 | 9.337 | 12.02 | 9.074 | 12.63 | 9.132 | 12.57 |
| comparator_cal_window | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_current | 7.877 | 7.467 | 7.686 | 7.601 | 7.716 | 7.443 | 7.714 | 7.445 |
| shifters | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hysteresis | 9.193 | 11.81 | 9.104 | 11.74 | 8.848 | 12.31 | 8.91 | 12.25 |
| window_centre | -0.4867 | -0.712 | -0.4891 | -0.7065 | -0.4777 | -0.7148 | -0.4893 | -0.7295 |
| trim_code | 31 | 31 | 31 | 31 | 31 | 31 | 31 | 31 |
| calibration_time | 35.5/35.5 | 35.5/35.5 | 35.5/35.5 | 35.5/35.5 | 35.5/35.5 | 35.5/35.5 | 35.5/35.5 | 35.5/35.5 |
| calib_code | 31/31 | 31/31 | 31/31 | 31/31 | 31/31 | 31/31 | 31/31 | 31/31 |
| calib_current | 9.59/9.633 | 9.266/9.275 | 9.699/9.397 | 9.467/9.486 | 9.417/9.448 | 9.266/9.275 | 9.414/9.444 | 9.262/9.275 |
| sar_input | 0.007015/0.01613 | 0.00759/0.01574 | 0.03015/0.05029 | 0.01273/0.01829 | 0.02707/0.0144 | 0.02648/0.02232 | 0.01669/0.01485 | 0.02029/0.03967 |

- The comparator, DAC and calibration work at every crossing: window after trim 8.85-12.31 mV,
  centre -0.73..-0.48 mV, trim code 31 and calib code 31 everywhere, done at 35.5 us, SAR input
  at most 0.050 mV.
- **Comparator delay at 4 mV over its 0.5 us budget at all eight crossings: 0.63-0.79 us** (worst
  sf, 125 C), as at the three corners: the load nodes' own wiring (budget_comparator_delay_drawn).
  The link's delay row holds with it (below, R14).
- tau2 and the 40 us residual miss at the same two crossings as before (passive spread; pending
  crossings_passive_spread).

## weakest 0.4 V edge under mismatch (design review R14)
- **First circuit, before any change** (the comparator of commit 94d6060 on schematics, in a
  checkout of that commit): `signoff sim corners/mismatch.toml link --samples 16 -j 3`
  (`make mismatch`'s link half), 0.4 V peak, 10% depth: 0 chip errors on all 32 records; worst
  edge 0.923-1.048 us at slow (rise 0.898-1.005, fall 0.918-1.048) and 0.937-1.096 us at fast
  (rise 0.889-0.992, fall 0.937-1.096; worst at fast sample 2). The falling edge is the weak one.
- **Forced widest window** (`make diag-window`'s steps: scripts/force_window.py puts sources in
  series with the gates of the switched cross fingers M10h and M20h of a copy of the netlist;
  they are off while the FSM calibrates, so the trim loop cannot null them), ff, 125 C, 2.7 V,
  res/cap/hbt wcs, vddl 1.2. The trim bench gave the shifts' sensitivities (+30 mV on M10h's
  gates: trips +9.15 / -5.95 mV; on M20h's: +5.88 / -9.21; none: +6.17 / -6.24, hysteresis 12.4
  mV) and 12.75 / 24.05 mV set the trips to +7.18 / -8.49 mV (hysteresis 15.67, centre -0.66
  mV), the widest trim seed's at fast. Link at 0.4 V peak there: 0 chip errors, worst edge
  1.383 us (fall; rise 1.182), against 1.219 us with the window unforced. On the schematic the
  edge keeps 0.12 us to the 1.5 us window; the review's estimate for the drawn core was
  1.45-1.6 us, which is why the comparator was changed (cascodes, A = 8/7) and the DAC moved off
  the load nodes.
- **On the drawn core** (comparator and DAC from their extracted layouts, DAC units l=16u,
  commit 4eb9dd9, 2026-12-23). Link under mismatch: `signoff sim corners/mismatch.toml link
  --samples 16 -j 3 --out build/signoff/mismatch-link` (`make mismatch`'s link half), 0.4 V
  peak, 10% depth: 0 chip errors on all 32 records; worst edge 1.040-1.174 us at slow (rise
  1.040-1.174, fall 0.949-1.029; worst sample 12) and 1.032-1.144 us at fast (rise 1.008-1.144,
  fall 1.003-1.114). At slow the rising edge is now the weak one. 71 min wall at -j 3.
- **Forced widest window on the drawn core.** Trim at fast over 40 seeds (`signoff sim
  signoff/auburn_demod.toml trim --corner fast --samples 40 -j 2`): widest window sample 1,
  +6.34 / -7.77 mV (14.11 mV); the highest rising trip +6.46 mV (sample 10) and the lowest
  falling trip -8.16 mV (sample 35). The forcing takes both extremes together (14.62 mV, wider
  than any seed). Sensitivities at ff, 125 C, 2.7 V, wcs (trim bench on the patched copy):
  none +5.19 / -6.62 mV; +30 mV on M10h's gates +7.82 / -6.39; on M20h's +4.96 / -9.25. Shifts
  16.13 / 18.99 mV (`make diag-window SHIFT10=0.01613 SHIFT20=0.01899`) gave +6.44 / -8.14 mV
  (14.58 mV, centre -0.85 mV). Link at 0.4 V peak there: 0 chip errors, worst edge 1.344 us
  (rise 1.344, fall 1.342), against 1.274 us with the window unforced (zero shifts, same
  corner, `signoff sim corners/diag_window.toml link --corner ff_hot_lowv_wcs`). The weakest
  edge keeps 0.156 us to the 1.5 us window on the drawn core; the waveform of env - mean swings
  10-20 mV past both forced trips on every chip.

- **Compact comparator layout under mismatch** (R14; `signoff sim corners/mismatch.toml link
  --samples 8 -j 4 --out build/signoff/mismatch-link8`, 2026-12-24 04:09-05:02 UTC, commit
  97c7116; half of `make mismatch`'s 16 seeds, for time;
  `make model` shared the machine): 0.4 V peak, 10% depth, 8 seeds at slow and 8 at fast, 0 chip
  errors on all 16 records; worst edge 0.916-0.989 us at slow (sample 7) and 0.893-0.944 us at
  fast (sample 3), against 1.040-1.174 / 1.032-1.144 us over 16 seeds each on the first drawing;
  first_high_frac 0.796-0.797 at slow, 0.841 at fast. Not rerun on the compact layout: the
  forced-window diagnostic (`make diag-window`; its SHIFT10 and SHIFT20 were tuned to the first
  drawing's widest seed and must be found again for the new dies) and the other eight seeds.
## logic
Runs on 2026-12-23, Icarus 13.0, Yosys 0.69, ORFS in `FLOW_HOME` with OpenROAD, two threads.
- **Result.** `signoff sim signoff/auburn_demod.toml fsm_bench fsm_reset --corner tt --out
  build/signoff/logic`: fsm_bench 1198 calibrations, 215708 checks, `failures = 0`; fsm_reset
  423 checks, `unknown_outputs = 0`. `signoff sim signoff/auburn_demod.toml fsm_flow --corner tt
  --out build/signoff/logic-flow`: 0 router markers, 0 kit DRC markers (main and extra rules), 0
  antenna nets, `violations = 0`; setup slack 9.7052 ns at slow, 9.8815 at fast (the worst path is
  cmp's 10 ns pin-to-synchroniser bound; the clocked paths keep about 498 ns); hold slack 0.3873
  ns at slow, 0.1307 at fast; 0 slew, capacitance and fanout violations; 2562 um2 of cells (24
  flops). The flow script took 3 min 32 s of wall time on the shared machine (`time python3
  scripts/fsm_flow.py`), 70 s of it the flow and 98 s the kit's DRC.
- **Logic fault** (SAR keep and clear swapped, tests/faults/cal_fsm_keep_clear_swapped.patch):
  `signoff run` of a scratch configuration holding only fsm_bench and this fault, `--only faults`:
  caught by logic_bench_failures, 32000 failed checks (first: os 19.2 mV, edge 14: trim 110000,
  expected 010000).
- **The reset test sees a missed reset.** On a scratch copy of cal_fsm.sv whose reset branch
  leaves out `done` (build/fsm/noreset_done.sv, not committed): `unknown_outputs = 4` (done
  unknown under reset, before and during three clocks). A copy that gives the outputs initial
  values stops the test with `done known before reset` (exit 1), since it could not see a
  missed reset there.
- **R20 left the RTL's behaviour unchanged.** The old cal_fsm.sv (commit cdf2dd8) and the new
  one, comments stripped, differ only by the added timescale line; fsm_bench gives `failures = 0`
  on both. Through d_cosim (a scratch ngspice deck: spice/cal_fsm_io.spice with its buf_1
  drivers at tt, en at 2 us, cmp at 0) done rose at 37.504 us, 35 clocks after the edge at 2.5 us.
- **fsm_bench counted 1198 calibrations against 1186 expected** (first run). Cause: the bench's
  bookkeeping; where en fell or reset came after edge 35, done had already risen once more than
  counted. Fix: those cases count one calibration more.
- **Unknown code read as 0 in the model.** With trim still unknown before reset, `real'(trim)`
  gave 0, so the model decided on code 0 (trip -11.9 mV at os 7.3 mV) and pulsed dout 1.9 us
  later (seen on the waveform of one calibration, build/fsm/view/view.png). Fix: an unknown code
  or hyst_en gives an unknown decision.
- **`$isunknown` on a concatenation is unreliable in Icarus 13.** `$isunknown({a, b})` with both
  known printed 1 in `$display` but was false in an `if`; inside the model it read true, held the
  decision at x and gave `failures = 27439`. Fix: `(^{trim, hyst_en}) === 1'bx` in the model and
  bit-by-bit `=== 1'bx` in the reset test; no `$isunknown` on a concatenation.
- **The search keeps a half-LSB bias** (observation, no failure). The SAR ends on the highest
  code whose trip lies below 0, so the trimmed trip lies in [-1 LSB, 0): at os 7.3 mV, LSB 0.6 mV
  the code is 19 (trip -0.5 mV) where 20 gives +0.1 mV. Within 1 LSB as specified; on average
  -0.5 LSB (-0.3 mV at tt), which the trim bench's centre spread (-1.53 to +0.43 mV at tt) bears.
- **cmp's endpoint unconstrained.** check_setup reported cmp and cmp_s1's D unconstrained:
  `set_max_delay -from` a port without an input delay has no start. Fix: `set_input_delay 0` on
  cmp beside the 10 ns bound and `set_false_path -hold`; check_setup now clean.
- **OpenROAD crashes in `sta::max_fanout_violation_count`** (signal 11 in CheckFanouts::check,
  one corner-pair session on 6_final.odb). Slew, capacitance and fanout counts are read from the
  flow's own final report (6_report.json) instead.
- **The stock `make drc` reports 12 markers, all density rules** (sg13g2_minimal deck: AFil,
  GFil, M1-M5 j/k and the 800 um window rules) on the 143 x 143 um block, which are rules of a
  finished chip after fill. The script runs the kit's deck (run_drc.py, main and extra rules)
  with `--no_density`, as the sign-off tool leaves density out of a block's DRC unless asked;
  density is not run here and is left to the chip.
- **Not run:** the reset test on the synthesised netlist (it runs on the RTL); the flow's
  parasitics are one extraction (the flow's RCX rules) for both corners.

## datasheet
- **`make datasheet`** writes doc/datasheet.md and doc/datasheet_link.png,
  datasheet_mismatch.png and, once `make model` has written build/model/ber.csv,
  datasheet_ber.png (scripts/datasheet.py), from one whole `signoff run` in
  build/signoff/auburn_demod. The run is named by run.txt in its folder (command, commit, date,
  verdict), which `make signoff-run` and `make check` write; without values or run.txt,
  `make datasheet` makes the run first and fails if the values still can't be read.
- **The first cut read `where` as name and value in separate words** ("slow depth 0.1 vpk
  0.4"); signoff writes "slow depth=0.1 vpk=0.4 sample 3". Found on the first trial run
  (`signoff sim signoff/auburn_demod.toml link trim --corner slow --at vpk=0.4 --samples 3 -j 2
  --out build/signoff/ds-trial`, 2026-12-23, 5.9 min on two cores); the parser and its test
  cases now take signoff's form. That trial's --samples 3 also sampled the link, whose sampled
  runs had no depth and failed in ngspice: trial runs sample trim alone.
- **values.csv's netlist column says "schematic" for every transistor row**, because peakdet,
  lpf and outbuf have no layout; it does not show that the comparator and the trim DAC ran
  extracted. The sheet's source column reads each bench's cells.spice instead, where signoff
  marks a cell "extracted by Magic".

## model
Bench `model` (scripts/model_bench.py) at tt on the extracted core, 2 ngspice runs at once:
`MODEL_BENCH_JOBS=2 signoff sim signoff/auburn_demod.toml model --corner tt --out build/signoff/mN`.
- **A first-order env, one t0 and g fitted on the worse edge read the minimum depth 1.0 pp
  high** (run m1, 2026-12-23, model as in architecture, section Model): model 6.6%, transistors
  5.6% (5.35% failed); depth_gap_pp 1.0, at the row's limit. The fit itself was close (delays at
  3 / 5 / 8 mV within 1.3% of the worse edge, transistor rise 1.17 / 0.98 / 0.82 us, fall 1.43 /
  1.06 / 0.81 us), but on the link record at 5.85% the model's edges came 0.1 us (rise) and
  0.3 us (fall) after the transistors'. Four causes, each read off the waveforms of that run
  against a model trace (build/model/*.png, not committed):
  1. the step deck releases the tie 1.5 us before each step: the switch's channel charge steps
     the mean down by 0.98 mV (env - mean +0.78 mV), which the model did not have, so the fit
     read the comparator slow on falls and fast on rises; fix: v_tie, the mean's step at the
     release, measured by the bench's lpf run (the tie released 4 us before its step);
  2. one t0 for both edges, while the output stage falls faster (through 1 kohm: fall 0.75 /
     rise 0.84 us at 3 mV); fix: t0_rise and t0_fall, fitted with g on all six delays;
  3. the mean lags a first-order filter of env by about 0.5 us (R2's own substrate
     capacitance); fix: the mean fed by env t_m late, t_m fitted on the lpf run's mean (0.58 us);
  4. env's 63% time (0.43 us through the detector at 0.4 V) with one pole rises early and ends
     late: the 90% point, which decides a flip at the minimum depth, came 0.1-0.2 us late; fix:
     a delay t_d and tau1 from the 50% and 90% points (0.4 V: t_d 0.14, tau1 0.29 us; lpf alone
     0.05 and 0.18 us).
  With all four, on the run m1 transistor figures (dev runs by hand, 2026-12-23): the six step
  delays within 1.8%, model edges at 5.6% 1.40 / 1.52 us against the transistors' 1.40 / 1.49,
  model minimum depth 5.9%.
- **dout chattered after a fall while t0_fall < t0_rise** (model, found on a 10 ns record that
  scored a chip wrong whose printed fall delay was 1.41 us). Cause: each edge's tap set and
  cleared dout on its own, so the rising tap, still showing the old state, raised dout again
  every clock until t0_rise had passed; the fit read the first crossing, the scorer the last.
  Fix: dout is the AND of the two taps when t0_fall <= t0_rise (else the OR), so each edge
  follows its own t0 once. After the fix the model's minimum depth on the run m1 figures reads
  5.7% at both 20 ns and 10 ns steps (before: 5.9% at 20 ns and above 6.0% at 10 ns).
- **Results after the fixes** (run m3, `MODEL_BENCH_JOBS=2 signoff sim signoff/auburn_demod.toml
  model --corner tt --out build/signoff/m3`, comparator and trimdac extracted, 2026-12-23):
  parameters at 0.4 V peak k_pd 0.853, v_loss -0.104 V, tau1 0.292 us, t_d 0.141 us; at 1.2 V
  0.876, -0.110 V, 0.320 us, 0.144 us; s_fall 0.235 V/us; tau2 17.57 us, t_m 0.58 us, v_tie
  0.974 mV; trim code 31, c_off -0.575 mV, h 10.39 mV; g 562 /(V us), Q 1, t0 0.26 us (rise) and
  0.16 us (fall). Delays through the lpf, model against transistors, rise and fall: 3 mV 1.155 /
  1.165 and 1.455 / 1.433 us, 5 mV 0.975 / 0.976 and 1.055 / 1.058 us, 8 mV 0.835 / 0.820 and
  0.815 / 0.813 us; model_delay_err_pct 1.85. model_min_depth_pct 5.7, tr_min_depth_pct 5.7
  (5.45% failed: chips 4 and 18 of the scored record, the falling edges after two high chips),
  depth_gap_pp 0 (row <= 1 pp); two waves (4.95 / 5.45 / 5.95 / 6.45%, then 5.70%). ber_5pct 0
  in 30000 bits (1.2 V peak, 5%, 2 mV rms held 0.25 us, seeds 1). Wall time 605 s with two
  ngspice runs at once: blocks and fits 1.4 min, then three rounds of short link records
  (about 2.9 min each for 167 us); with four at once the first wave is one round, 3 min less. The model's and the transistors' env - mean
  and dout on the 5.7% record lie on each other to within the 10 MHz ripple and 0.05 us at each
  edge (build/model/m3_5p7.png, by hand from that run's link_5p700.txt and a model trace).
  Earlier runs of the same bench: m1 (first model) gap 1.0 pp; m2 (the four fixes, before the
  chatter fix) model 6.0%, transistors 5.75% (5.5% failed), gap 0.25 pp, wall 811 s with the
  bit-error record after the waves (now beside them).
- **The transistor record's start** holds env, n1, pk and mean by .ic at the model's own values
  97 us into the link record (chip 6, 3 us after its boundary), so a model whose tau2 or t_m is
  wrong also starts the transistors off. m1 started them from the first model's values (no
  t_m): 5.6% passed and 5.35% failed, consistent with m3's 5.45% failing and 5.7% passing
  within the 0.25 pp step.
- Figure doc/model_vs_transistors.png: `python3 scripts/plot_model_vs_tr.py
  build/signoff/m3/spec/model/tt --depth 5.7 --out doc/model_vs_transistors.png --label ...`
  (the 5.7% transistor record of run m3 against a model record with that run's parameters).
- **make model** (`make model JOBS=2`, 2026-12-23: the bench model_params at tt, slow, fast on
  the extracted core, then scripts/model_ber.py, 2 records at once; 21.4 min wall): parameters at
  slow g 610 /(V us), t0 0.30 / 0.18 us, tau2 20.83 us, t_m 0.64 us, h 9.12 mV, fit within 1.3%;
  at tt as run m3. BER with 2 mV rms on env (held 0.25 us), 10000-bit records stopped at 100
  errors, depth in 0.5 pp steps until two clean records: first depth with no error in 10000
  bits at 0.4 V peak 9.0% (tt), 8.5% (slow), 9.0% (fast); at 1.2 V peak 3.0% at each corner;
  at 8.0% and 0.4 V: 2e-4 (tt), 2e-4 (slow), 1.4e-3 (fast). Without noise the tt minimum depth
  is 5.7%: 2 mV rms costs about 3 pp at 0.4 V peak. build/model/ber.csv, doc/model_ber.png
  (scripts/plot_model_ber.py).
- **The same bench at slow and fast** (run m4, `MODEL_BENCH_JOBS=2 signoff sim
  signoff/auburn_demod.toml model --corner slow,fast -j 1 --out build/signoff/m4`, 2026-12-23;
  the row itself is at tt only): slow model 5.4%, transistors 5.15% (4.9% fails), gap 0.25 pp,
  delays within 1.3%, 583 s; fast model 6.4%, transistors 6.4% (6.15% fails), gap 0 pp, delays
  within 2.5%, 561 s; ber_5pct 0 in 30000 bits at both.
- Rerun on commit 8e73a89 (run m5, the m3 command with `--out build/signoff/m5`): the same
  figures (gap 0 pp, 5.7% both, 5.45% failing, delays within 1.85%, ber_5pct 0 in 30000 bits),
  550 s wall.
- **The model bench gives no figure under the second circuit fault** (a patched copy with
  tests/faults/peakdet_sink_tenth.patch applied and the bench stopped after the model's minimum
  depth, `MODEL_BENCH_JOBS=1 signoff sim signoff/auburn_demod.toml model --corner tt`,
  2026-12-23): it exits 1, "peakdet_1v2: env does not fall 0.3 V after the carrier drops".
  Cause: the bench reads s_fall as the time for env to fall 0.3 V, which the weak sink does not
  reach within the record (the same cause that made the peakdet bench read its slew over a
  fixed 1 us window). The run fails rather than passing a figure, but the fault's move of the
  model is not recorded; fix (not made yet): the same fixed-window reading in the model bench.
- **The model bench on the code after CI** (`MODEL_BENCH_JOBS=4 signoff sim
  signoff/auburn_demod.toml model --corner tt --out build/signoff/model-final`, commit ebc299b,
  2026-12-23): model 5.7%, transistors 5.7%, depth_gap_pp 0, model_delay_err_pct 1.85, 416 s.
- **Fix: the model bench reads s_fall over a fixed window**, env's drop from 0.5 to 1.5 us
  after the carrier falls to 30% at 1.2 V peak, as the peakdet bench does. Nominal, on the
  extracted core (`MODEL_BENCH_JOBS=3 signoff sim signoff/auburn_demod.toml model --corner tt
  --out build/signoff/model-sfall`, 2026-12-23): s_fall 0.233 V/us (0.235 with the old
  reading), model 5.7%, transistors 5.7%, depth_gap_pp 0. **The fault's move of the model**
  (the same bench on a copy with tests/faults/peakdet_sink_tenth.patch applied, stopped after
  the model's search, `MODEL_BENCH_JOBS=2 ... --out build/signoff/fault-model`): s_fall 0.0239
  V/us (a tenth), k_pd 0.731 at 0.4 V and 0.612 at 1.2 V (0.853 and 0.876 nominal); the model
  decodes no depth up to 20%, the top of its search ("the model fails at 20% depth"), against
  5.7% nominal. This record ran outside CI, on the code after the CI run of f596215.

## outbuf (drawn, 2026-12-24)
- **The drawn limiter-on-the-pull-down buffer missed its 0.1 us delay at slow.** With the wire
  loads out and the sizes as they were, the schematic gave 108.6 ns at slow (rise; 72 ns tt, 61 ns
  fast) on `signoff sim signoff/outbuf.toml delay --schematic`. Cause: o1 falls 2.4 V on the
  limiter's 0.2 uA (vddl-gated nmos, spread 3.7x over corners against the 1 uA crowbar at fast),
  about 12 ns a fF. Attempts: a smaller second stage and MN1 (69 ns schematic, 135 ns drawn: the
  layout's 4 fF on o1); shorter o1 wiring (113 ns drawn); MNL 0.3/10 (98 ns drawn); a vdd-gated
  limiter of 0.3 x 4 x 25 um (transit of the long channel: 81 ns at fast); a dout-fed helper
  (slower). Fix: the limit moved to the pull-up, MPL (w 0.3, l 13, vsg = vdd - vddl, spread
  2.2x), with an unlimited MN1: the slow edge now needs o1 to rise only about 0.5 V to flip the
  vddl inverter; the first stage trips near MN1's threshold (0.55 / 0.68 / 0.75 V, fast / tt /
  slow).
- **o1 kicked above vdd** (3.62 V at fast) when MPL sat between vdd and MP1: the rising input
  coupled into o1 through MP1's gate while o1 was held by MPL (about 1.6 Mohm at 125 C). Fix: MP1
  at vdd, MPL next to o1, in's gate stubs taken up and o1's down: 3.6047 V on the extracted
  netlist (the earlier buffer's schematic 3.6005 V); still 4.7 mV over the 3.6 V rule for a few
  ns, open.
- Drawn (`layout/outbuf.tcl`): MPL alone in the lower row, its drain stub on MP1's; MP1, MN1,
  MN2, MP2 above, the vddl inverter at the right edge beside dout. `signoff run
  signoff/outbuf.toml` (2026-12-24, commit fa7f938 + notes): drc, lvs, delay row pass; area
  172.6 um2 (17.9 x 10.3 um). Extracted, input slews 57 / 46 V/us (comparator_step at tt, 2 mV
  step, drawn outbuf): delay fall 30.1 / 31.4 / 35.9 ns, rise -10.3 / -3.5 / -14.4 ns at tt /
  slow / fast; crowbar at the threshold 0.745 / 0.355 / 0.783 uA; rest current below 0.4 nA.
- Checks of the measurement (tt): fall slew 23 / 46 / 92 V/us gives 49.7 / 28.4 / 17.7 ns against
  (vdd/2 - vth)/slew + 7.2-7.6 ns; halving the rise slew moves only the rise figure (-10.4 ->
  -24.6 ns); 10 / 20 / 40 fF on dout give 28.4 / 28.9 / 29.6 ns (the load is not the bottleneck).
- comparator_step at tt, comparator and DAC extracted: outbuf schematic 0.375 / 0.411 us, drawn
  0.379 / 0.420 us (4 mV rise / fall), against 0.471 / 0.383 with the earlier outbuf; hysteresis
  10.43 mV, calibration trip -0.46 mV (was +0.06 mV: the buffer's threshold moved down).
## lpf drawn (2026-12-24)
- **lpf drawn** (`layout/lpf.tcl`, `make layout`): one row of 112 upright rppd bars (w 0.5 um,
  pitch 0.86 um), bottoms aligned: R2 as its ten segments of ten 100 um bars, R1A two of 89.4 um,
  R1B ten of 91 um. The bars of a resistor join in a serpentine by metal1 at their heads; both
  ends of every resistor are at the bottom, where metal2 stubs drop to metal3 tracks in the
  channel below (mean, env and n1 each between vss tracks, pk below n1, the shifter's nets
  under a further vss track). C2, C1A and C1B lie over the bars, bottom plates (metal5, vss)
  between the bars and the top plates; each top plate reaches its track through TopMetal1 and
  a stepped via stack. MT and the level shifter sit in one row under the channel at the right,
  the far side from C2. The EXTBlock that Magic does not write is added to each bar's GDS, as in
  the comparator. `signoff run signoff/lpf.toml` (2026-12-24): SIGNOFF PASS: drc no violation,
  lvs match, area 11604 um2 (99.0 x 117.2 um), wiring 1394 fF, tau2 row 17.49 / 20.69 / 14.68 us
  at tt / slow / fast (14.5-21), the layout fault (R2_0 joined to pk) caught by lvs.
  Drawing: [lpf_layout.png](lpf_layout.png) (`python3 scripts/layout_png.py lpf`).
- **DRC on the first drawing: M2.d on 219 bar heads, Sal.d at two places.** Causes: the
  generator's via1 and metal2 on each head are under the metal2 minimum area (0.133 um2); where
  the bar length changes (100 to 89.4 um, 89.4 to 91 um) the longer bar's SalBlock lies 0.16 um
  from the shorter bar's head. Fix: heads without vias (`vias 0`; via1 and metal2 only where a
  stub leaves), and one empty slot where the bar length changes.
- **tau2 over its window at slow on the extracted lpf: 21.15 us** (`signoff sim
  signoff/lpf.toml tau2 --corner tt,slow,fast -j 2`, first drawing: 17.87 / 21.15 / 14.99 us;
  the schematic without wire loads 17.55 / 20.80 / 14.70). Cause: mean carries 39 fF of wiring
  to vss (its track runs the width of the cell between vss shields) and R2's nodes their straps,
  +1.8%. Fix (a device size forced by the drawing): C2 44.7 -> 44.15 um (-2.4% of its area),
  which puts the extracted tau2 at 17.49 / 20.69 / 14.68 us, 1.5% / 1.2% inside the window's
  ends. Check of the bench: R2's bars at l 200 um in a copy of the extracted netlist give 38.1
  us at tt (17.49 before).
- **Wiring of the drawn lpf** (build/extracted/lpf.spice): mean 43.7 fF (39.3 to vss, 1.95 to
  n1, 1.22 to tie_hv), n1 17.6 fF (1.21 to tie_hv, 0.58 to pk), env 10.0 fF (0.66 to n1), pk
  3.1 fF. The couplings to tie_hv sit at MT's own drain and source strips beside its gate; they
  add about 1.3 mV to mean's release step (3.3 V x 1.2 fF / 3 pF), which the lpf bench reads in
  tie_off_mv with the rest of the release.
- **tau1 grows 6% on the extracted lpf** (`signoff sim signoff/auburn_demod.toml lpf --corner
  tt`, extracted, against `--schematic`): 0.2537 against 0.2387 us at tt; env carries 10 fF of
  wiring on C1B's 0.12 pF and the comparator's 58 fF. At slow the schematic read 0.278 us, so the
  extracted lpf is expected near 0.295 us, over the plan's 0.29 us; not run at slow here. tau2
  17.49 / 17.17 us, tau_tie 0.440 / 0.432 us, residual 11.16 / 10.45%, tie_ok 1 / 1 (extracted /
  schematic, tt). 10 MHz ripple on env at 1.2 / 0.4 V peak (`signoff sim
  signoff/auburn_demod.toml peakdet --corner tt`, and `--schematic`): 0.904 / 0.696 mV extracted,
  0.939 / 0.719 mV on the schematic (budget 1.5 mV).
- **Link at tt, 0.4 V, with the drawn lpf** (`signoff sim signoff/auburn_demod.toml link --corner
  tt --at vpk=0.4`): chip_errors 0, delay_us 0.887, idd_ua 9.11, first_high_frac 0.826; with the
  schematic lpf (a scratch copy of the configuration without the lpf's layout key, build/
  link_sch_lpf.toml): 0, 0.874 us, 9.11 uA, 0.828. Wall times 1122 s and 370 s, the first beside
  two other link runs and the lpf bench; CPU time not recorded, so R27's comparison stays open.
## peakdet: safe operating area and drawing (2026-12-24)

- MDET's gate-drain voltage at 1.2 V peak passed 3.6 V (review R21): V_gd -3.79 V at tt,
  -3.11 V at slow, -4.21 V at fast (soa_peakdet bench on the unchanged sheet). Cause: CC swings
  the gate to -0.5 V while the drain sat on vdd. Fix: MDET's drain on dd, the source of a cascode
  MC whose gate vc is two diodes (MD1, MD2) above pk, fed by MP3 (0.03 uA, a copy of MP1); MC, MD1
  and MD2 share MDET's isolated p-well on pk. After: V_gd -2.37 / -2.30 / -2.38 V, V_ds at
  conduction 0.47 / 0.49 / 0.33 V (tt / slow / fast).
- First attempt: a bootstrap cap (216 fF, vc to pk). The 0.03 uA charged it for about 18 us after
  power-up (startup_us 24.7 at tt). Removed; the attack was unchanged without it (env 50% rise
  0.27-0.33 us, as before the change).
- Second attempt: MK's gate resistor RKS to rep (to take MK's V_gd off -vdd). The kick's decay
  then flowed into rep for 10-20 us: env drifted and ripple_mv read 1.30 at slow (0.62 before).
  Fix: RKS back on vss, MK's drain on p1 instead of vdd (V_gd = -p1, -3.07 V at fast); pulling p1
  down also makes MP2 feed rep during the kick.
- The stack's 0.03 uA into pk cut the fall slew to 0.204 V/us at slow: MS 0.77 -> 0.8 uA
  (0.212 V/us at slow).
- Largest input peak within 3.6 V (make soa-sweep, 0.1 V/us ramp): 1.90 V at tt, 2.47 at slow,
  1.91 at fast, MDET's V_gd first each time.
- Layout: 17,412 um2 (signoff run signoff/peakdet.toml, drc clean); CH drawn as two 23.12 um
  plates (the kit's cmim stops at 30 um). The sign-off's lvs refuses the isolbox (pending, tool).

## integration of the drawn leaves (issue 12), 2026-12-24

- **R22, a fresh clone's `make typ`** (`git clone` of commit 7b6a1ad into an empty folder,
  `HOME=$(mktemp -d) make typ`, 10:18-10:28 UTC, machine otherwise idle): exit 0 in 573 s wall,
  `make layout` drawn and extracted first; link at tt: 0 chip errors at 0.4 and 1.2 V peak, worst
  edge 0.880 / 0.677 us, supply 9.11 / 9.28 uA. That tree still had the schematic peakdet, lpf and
  outbuf; the command was not repeated on the merged tree.
- **Run times (R27).** Each deck now prints ngspice's CPU time at its end (scripts/cpu_time.py,
  figure ngspice_cpu_s); the trim and model benches print theirs (cpu_s, ngspice_run_s). After
  each sign-off run, `make check` prints a table of every bench's CPU and longest wall time
  against its time-out (scripts/bench_times.py). Its first run on comparator.toml gave hyst 3
  runs, 8 s wall at most. No whole sign-off of the merged tree has run yet, so the README's table
  is not written.
- **Merged** draw-outbuf, draw-lpf and draw-peakdet (their notes sections above). `make netlist
  cosim layout` on the merged tree: exit 0, five cells extracted and peakdet_iso.spice built;
  `pytest tests`: 174 passed.
- **soa_peakdet on the drawn peakdet** (`signoff sim signoff/auburn_demod.toml soa_peakdet
  --corner tt,fast`, 14:40 UTC): the post first exited 1 on an unnamed extracted net
  (a_200_8538#) that the deck did not save (the device list comes from the extracted netlist,
  the saved nodes were the schematic's). Fix: the deck saves every node. Rerun at tt, slow, fast
  (14:45 UTC): soa_max_v 4.497 / 3.898 / 4.796 V, each on CW6, a wiring capacitor of Magic's
  extraction on rf_in's wire, not a device; among devices ISO 3.3 V and MP2 V_ds 2.68 V lead at tt,
  MDET |V_gd| at most 1.62 V. Open (pending auburn_demod:spec:soa_peakdet): the post must skip wiring
  capacitors, and its window must be checked against power-up on the waveform.
- Not run on the merged tree: `.ci/run` on a clean clone, `signoff run` of any configuration,
  the faults, the link at slow and fast, the calib and trim benches.
- **Left for the next session (read at the stop, not mended):** `duplicates --change` names the
  port-labelling and save blocks of layout/outbuf.tcl and layout/peakdet.tcl as copies of those in
  layout/comparator.tcl and layout/trimdac.tcl (a shared Tcl file sourced by each script would
  serve all five, if it stays short of a generator library); scripts/soa.py's figure-line reading
  repeats scripts/score_link.py's; tests/test_soa.py has two cases of one shape. None was changed
  for want of a run of the checks after it.

## peakdet on its drawing: safe operating area, extracted gain (issue 12), 2026-12-24 afternoon

- **soa_peakdet missed on wiring capacitors.** The post counted Magic's wiring capacitors (plain
  C lines of the extraction) as devices: 4.50 / 3.90 / 4.80 V on Cw6, rf_in's wire to vdd. Fix:
  scripts/soa.py takes the subcircuit's instances (the kit's devices and the isolbox) and names the
  plain R/C/L lines it leaves out (pytest: a 4.5 V wiring capacitor left out, the same as a cmim
  counted). Its window (from 1 us) checked on the fast run's waveform: pk, g, dd and vc steady
  from about 0.5 us, vc within 0.2 V of its end by 1 us.
- **MDET's V_gs read 2.28 V on the drawing against 1.62 V on the sheet**: Magic names a MOS's two
  channel ends in either order, and wrote MDET with pk as drain. Fix: the post calls an nmos's
  drain the channel end at the higher mean voltage (a pmos's the lower); pytest with MDET's ends
  swapped.
- **CKS 3.6105 V at fast** (ks to vdd; ks 10 mV below vss): g's metal3 track in the capacitor
  channel ran 170 um beside ks's (to RB's far end), and their metal4 spines were neighbours
  (alphabetical order), 14.3 fF between the carrier's node and ks (RKS, CKS: about 1 pF, a high
  impedance). Fix in layout/peakdet.tcl: RB turned so its g end is at the spine; g's track and
  spine last in each order with vss beside them, then one empty track and column beside g.
  g's extracted wiring 22 -> 16.9 fF, g-ks under 0.2 fF. `signoff sim signoff/auburn_demod.toml
  soa_peakdet --corner tt,slow,fast` (15:00 UTC): soa_max_v 3.3 / 2.7 / 3.6 V (ISO, vdd to vss,
  the supply itself), met; MDET |V_gs| 1.57 / 1.48 / 1.68 V, |V_gd| 2.33 / 2.28 / 2.33 V,
  |V_ds| 1.21 / 1.24 / 1.09 V; CKS 3.596 V at fast. Area 17,412 -> 17,687 um2 (`signoff run
  signoff/peakdet.toml`: drc pass, row met; lvs open, tool).
- **Every operating point with the drawn peakdet fell to ngspice's transient fallback**
  ("singular matrix: check node xpd.a_200_13218#"). Magic gives each rhigh bar's body a node of
  its own, with about 21 fF to the substrate and 0.6 fF to the next bar, but no device terminal:
  a node of capacitors alone (the kit's rhigh model carries its own body capacitance as well:
  16.2 fF for a 169 um bar on an ngspice AC run). First fix: the capacitors of such nodes dropped;
  but the sign-off takes a project's extracted netlist only if it holds at least half of Magic's
  capacitance, and the lpf's bodies are 866 of its 1394 fF. Fix kept: such nodes keep their
  capacitors and get a 1e12 ohm keeper to ground (scripts/join_bars.py, used by
  scripts/iso_netlist.py; pytest; 1e12 rather than the sign-off's 1e15: link run time below). The gain bench's operating
  point converges (no singular-matrix line in its log).
- **Gain on the drawing 1.3-1.6% below the sheet's** (R24 asks within 1%): peakdet_gain 0.8570 /
  0.8764 / 0.8193 against 0.8706 / 0.8882 / 0.8330 (`signoff sim signoff/peakdet.toml gain
  --corner tt,slow,fast` and a copy of that configuration without layout keys, 16:20 UTC). Before
  the two fixes above 0.851 / 0.871 / 0.813. Cause: capacitance on g divides CC's coupling;
  9.0 fF of g's is to the substrate, and its .ext node record puts 522 um2 and 97.6 um of edge on
  TopMetal1, CC's top plate connection, which Magic's rules charge to the substrate (5.649 aF/um2,
  37.383 aF/um: 6.6 fF) though the MIM's bottom plate, on in, lies under it. On a copy of the tt
  run's netlist with those 6.6 fF moved from vss to in, the gain read 0.8639 (99.2% of the
  sheet's; the unmoved copy 0.8564). Left open (pending review_r24_gain_extracted).
- **Largest input peak within 3.6 V on the drawing** (`make soa-sweep`, commit 3e794ae, 15:30 UTC,
  before the body nodes were kept to ground): 1.93 V at tt, 2.46 V at slow, 1.94 V at fast; MDET's V_gd
  passes first at each. The target failed on the row's own miss (the sweep runs past 3.6 V on
  purpose); it now checks that each corner printed its peak instead.

## outbuf within 3.6 V (2026-12-24)
- **3.6047 V across MPL and 3.6018 V across MN1, MN2 and MP2 at fast** on the drawn outbuf of
  3e794ae, read by the new outbuf_soa row (below) in a scratch clone with the new bench and post
  (`signoff sim signoff/outbuf.toml delay --corner fast`): worst MPL V_db -3.6047 V at 2.582 us,
  as in falls (o1 dips 4.7 mV under vss while MN1 lets go, and MPL's well is on vdd); then
  3.6018 V at 1.005 us, as in rises (MN1's gate-drain overlap and 0.14 fF of in-o1 wiring lift o1
  over vdd, where MPL holds it through about 1.6 Mohm). Cause: o1 rested at exactly vdd, and a
  device on o1 had a terminal on vdd.
- First attempt: a pmos diode MD (w 0.5, l 0.5, body on its source pm) between MPL and o1.
  Schematic (`signoff sim signoff/outbuf.toml delay --corner tt,slow,fast --schematic`): o1
  rested only 12 / 27 mV below vdd (tt / fast), since at rest MD carries only MN1's leakage and a
  pmos at zero vsg leaks about as much; and as in fell, MPL's channel (0.3 x 13 um) drew its charge
  from the floating pm when MP1 turned on: pm fell to -0.81 V (clamped by MD's drain-to-well
  junction), MPL V_db -4.11 V at tt, -4.20 V at fast. Dropped.
- Fix: an nmos diode MDN (w 0.5, l 0.5, drain and gate on vdd, body on vss) feeds the stack at pn.
  Its body effect holds o1's high level 0.58 / 0.64 / 0.63 V below vdd (tt / slow / fast,
  extracted) on leakage alone, ten times the kick. MP1 and MPL have their wells on pn, so no device
  on o1 has a terminal on vdd; MPL's gate moved from vddl to vss (vsg = pn, which falls as MDN's
  current grows). Every node of the stack stays between vss and pn.
- Limiter length, MPL gated by vss (schematic, as above): l 13 gave crowbar at the trip 0.69 /
  0.27 / 0.83 uA; l 15 gave 0.61 / 0.24 / 0.73 uA, but 0.91 uA at fast over the sweep (in between
  the trip and pn - |vtp|, where MPL saturates; the old buffer's peak was 0.78 uA). Fix: l 17,
  peak 0.81 uA.
- `signoff run signoff/outbuf.toml` (2026-12-24 15:14 UTC on 37cb971, again 16:15 UTC on e499aad,
  same figures): SIGNOFF PASS, drc and lvs clean, area 236.99 um2 (was 172.6). Extracted, tt / slow
  / fast: delay fall 31.3 / 47.5 / 35.8 ns, rise -10.0 / -3.4 / -14.0 ns (row 0.1 us); crowbar at
  the trip 0.541 / 0.217 / 0.655 uA, peak over the sweep 0.671 / 0.273 / 0.807 uA; trip 0.663 /
  0.732 / 0.537 V; rest supply current 0.52 / 0.37 / 0.87 nA; dout 0 and vddl. outbuf_soa 3.3 / 2.7
  / 3.6 V: the rails themselves (in across MN1's gate and source, vdd across MDN's gate and body).
  The largest pair off the rails is MPL V_gs 2.995 V at fast; o1 reaches 2.971 V (5 mV over its
  rest), and dips to -0.20 V at slow as in falls (MPL's channel charge as pl rises), under no well
  on vdd.
- Cost: the slow fall delay went from 31.4 to 47.5 ns. MPL is weaker at slow (0.217 against
  0.355 uA at the trip: vsg = pn, 1.6 V, and l 17); o1's wiring is unchanged (4.77 fF, 2.92 to vss,
  1.04 to vddl).
- The row: the delay bench saves every node and writes them to outbuf_delay.dat; its post is the
  peak detector's scripts/soa.py, given `--data` and `--device ''` (Magic names the extracted
  devices X0-X5), which reads every device of the run's netlist and leaves out the 26 wiring
  capacitors. The deck's own list of node pairs (vdev_max_v) was removed: it named the
  schematic's nodes and would have missed pn. tests/test_soa.py has four outbuf cases
  (tests/cases/soa_outbuf).
- comparator_step, comparator, DAC and outbuf extracted (`signoff sim signoff/auburn_demod.toml
  comparator_step --corner tt,slow,fast`, 15:15 UTC, l 17): delay at 4 mV beyond the trip, rise /
  fall, 0.381 / 0.425 us at tt, 0.366 / 0.417 at slow, 0.395 / 0.453 at fast (2 mV: 0.593 / 0.639,
  0.576 / 0.628, 0.597 / 0.660; 10 mV: 0.208 / 0.240, 0.195 / 0.239, 0.223 / 0.267); at tt 0.379 /
  0.420 us with the earlier drawn outbuf. Hysteresis 10.43 / 9.15 / 11.82 mV, calibration trip
  -0.46 / -0.30 / -0.59 mV.
- Link at tt, 0.4 V peak, every leaf extracted (`signoff sim signoff/auburn_demod.toml link
  --corner tt --at vpk=0.4`, 15:14-15:44 UTC, ngspice CPU 1748 s): chip_errors 0, delay 0.958 us
  (rise 0.837, fall 0.958), supply 9.137 uA, first_high_frac 0.842. The same command on a scratch
  clone of 3e794ae (the earlier outbuf, 15:45-16:12 UTC, CPU 1662 s): 0, 0.954 us (0.836 / 0.954),
  9.139 uA, 0.841. The change adds 4 ns to the link's worst edge; the rise from R22's 0.880 us came
  with the other drawn leaves.
- Not run: mismatch samples of outbuf, the link at slow and fast or at 1.2 V peak, the calib and
  trim benches, `signoff run signoff/auburn_demod.toml`, and a planted fault for the outbuf_soa row
  (the row was checked on the earlier outbuf instead, above).

## the link's run time on five drawn leaves (R27), 2026-12-24

- **The link at tt, 0.4 V took 1533 s of CPU on the five extracted leaves** (`signoff sim
  signoff/auburn_demod.toml link --corner tt --at vpk=0.4`, 15:42-16:08 UTC, busy machine: 0
  chip errors, worst edge 0.9413 us), against 422 s with the schematic peakdet and lpf (outbuf
  section above): past 60% of the bench's 30 min time-out, and the lpf bench (66 us, two lpf
  instances) did not finish within its 30 min at any corner. The lpf benches at 3 corners ran
  beside it.
- Where the time went, on copies of the run's deck cut short (the first 6 or 40 us, calibration
  included; `/usr/bin/time` on `ngspice -b`): drawn lpf against its sheet 78 s against 40 s
  (6 us); the drawn peakdet against its sheet 78 against 86 s (no cost). Cause 1: each of the
  lpf's 112 rppd bars is an instance of the kit's r3_cmc (OSDI) model, against 12 on the sheet.
  Cause 2: the extraction holds each bar's body as a node of its own, kept by 1e15 ohm to ground;
  with the bars joined into ten-bar devices (scripts/join_bars.py) the first 40 us took 430 s with
  those keepers, 139 s with 1e12 ohm keepers and 127 s with the body nodes' capacitors dropped.
  The whole link with joined bars and 1e15 ohm keepers: 1393 s of CPU, 0 errors, 0.9408 us (full
  extraction 0.9413 us).
- Fix (extracted netlist of the whole-macro configurations, no circuit or row changed): the lpf's
  bars joined into the sheet's ten-bar segments, inner nodes' capacitance to the ends by place,
  floating body nodes kept with their capacitance by 1e12 ohm (a time constant of milliseconds
  with their femtofarads). tau2 on the lpf_tau2 bench, full extraction against joined: 17.486 /
  20.692 / 14.675 us against 17.433 / 20.632 / 14.630 us at tt / slow / fast. signoff/lpf.toml
  still judges the full extraction.
- **Every row of the whole-macro sign-off printed "met on the schematic" with five leaves drawn**
  (`signoff sim signoff/auburn_demod.toml link`: "Schematic of sg13g2_buf_1"): the decks included
  the kit's standard-cell netlist for sg13g2_buf_1 (the FSM's output drivers and dout's load).
  Fix: sg13g2_buf_1 is a cell of every configuration that runs those decks, with the kit's library
  layout (sg13g2_stdcell.gds), so the sign-off extracts it like the five leaves; the decks and the
  trim and model benches no longer include the kit's netlist. signoff/comparator.toml lists the
  drawn trimdac and outbuf as well, so its hysteresis bench loads their extractions (10.22 mV at
  tt, `signoff sim signoff/comparator.toml hyst --corner tt`). The outbuf's delay row at tt:
  31.3 ns, met (no longer on the schematic).

## the first clean-clone CI on five drawn leaves, and its two misses (2026-12-24)

- **CI of d0df79b** (clean clone beside a copy of shared/, `HOME=$(mktemp -d) bash .ci/run`,
  16:39-17:17 UTC): signoff/auburn_demod.toml FAIL, spec 16 of 18 rows: env_fall_slew 0.2028 /
  0.1917 / 0.2156 V/us at tt / slow / fast (row at least 0.2; 0.226 / 0.212 / 0.243 on the
  sheets), soa_peakdet 3.3002 / 2.7002 / 3.6004 V; the fault peakdet_sink_tenth then could catch
  nothing. make check stopped there, so the other configurations did not run. Bench times (its
  scripts/bench_times.py table): link 7 runs, 5347 s of CPU, longest 1033 s wall (57% of 30 min);
  calib longest 427 s, 71% of its 10 min; trim 126 runs 4257 s; model 1543 s.
- **Fall slew 10% low on the drawing.** Cause: pk carries 144 fF of wiring (rep 56 fF, vss 35 fF,
  p1 15 fF, vdd 14 fF) beside CH's 1.6 pF, and env its own; the sink MS (0.8 uA, less the
  stack's 0.03 uA) sets the slew. Fix: MS 0.8 -> 0.95 um wide, 0.95 uA (`signoff sim
  signoff/auburn_demod.toml peakdet --corner tt,slow,fast`: 0.242 / 0.228 / 0.258 V/us; peakdet
  current 1.10 / 1.09 / 1.12 uA; start-up 12.0 / 8.3 / 11.8 us; envelope gain at 0.4 V on
  signoff/peakdet.toml 0.854 / 0.873 / 0.816, row min 0.75).
- **CKS 0.2-0.4 mV past the supply** (ks below vss at the record's end). ks rests at vss through
  RKS, and the carrier's ripple on rep and p1 (about 70 mV on rep) reaches it through MK's gate
  capacitance (w 0.5, l 20 um) and the wiring: a ripple of a few tenths of a millivolt about 0 V,
  so CKS (vdd to ks) passes vdd on every negative swing, at any drawing. Attempts: (1) ks's
  tracks and spine beside vss, away from pk (ks-pk wiring 11.8 -> 1.7 fF): 3.6003 V; (2) RKS
  returned to rep, so ks rests at MK's source: CKS 3.0 V, but the kick's charge (CKS times
  vdd) then went into rep and the peak detector's start-up grew from 8.6-12 to 23-25 us; (3)
  kept: MPK (pmos w 0.5, l 20, gate p1), a tenth of MP1's 34 nA into ks, so ks rests about 6 mV
  above vss: soa_peakdet 3.3 / 2.7 / 3.6 V (the worst pair ISO, vdd to vss itself; CKS 3.594 V at
  fast), start-up as before. Layout 18,315 um2.
- **calib's time-out** raised from 10 to 20 min (a run took 427 s on the busy machine; the rule
  of R27 is 60% of the time-out). bench_times.py now reads command benches' runs too (trim,
  model, the FSM's).

## closing issue 12 (every block drawn), 2026-12-24

The run that closes it: `HOME=$(mktemp -d) bash .ci/run` on a clean clone of 2649b7e beside a
copy of shared/, 8 cores, nothing else running, 17:24-18:06 UTC: exit 0, CI wall time 2523 s.
Verdicts: auburn_demod SIGNOFF PASS (18 of 18 rows, 3 of 3 faults, no row on the schematic),
comparator, lpf, outbuf, trimdac PASS, peakdet OPEN (lvs: tool, pending peakdet:lvs).

- Rows, worst at tt / slow / fast: chip errors 0 / 0 / 0 (0.4 and 1.2 V; 0 at 0.25 V, tt); delay
  0.903 / 0.900 / 0.964 us; supply current 9.45 uA (tt, 1.2 V); calibration 35.50 us at every
  corner; hysteresis 10.25 / 8.99 / 11.61 mV, under 40 seeds 8.01 / 6.72 / 9.54 mV at least and
  13.14 / 11.78 / 14.42 at most; window centre within -0.79..+1.03 / -0.66..+0.64 /
  -0.53..+0.98 mV; env_fall_slew 0.242 / 0.228 / 0.258 V/us; soa_peakdet 3.3 / 2.7 / 3.6 V;
  shifters 0 failed; model_depth_gap 0 pp (4.5% both); FSM rows 0, setup 9.705 ns, hold
  0.131 ns. Blocks alone: env_gain 0.854 / 0.873 / 0.816; tau2 17.49 / 20.69 / 14.68 us;
  comparator hysteresis 10.22 / 8.95 / 11.59 mV; DAC DNL worst -0.44 LSB; outbuf delay 31 /
  48 / 36 ns, outbuf_soa 3.3 / 2.7 / 3.6 V.
- Areas (each block's own sign-off): peakdet 18,315 um2, lpf 11,604 um2, outbuf 237 um2
  (comparator 5,551, trimdac 11,810).
- Largest input peak within 3.6 V: 1.93 V (`make soa-sweep` on the CI's clone, 18:15 UTC:
  1.93 / 2.46 / 1.95 V at tt / slow / fast, MDET's V_gd first).
- MDET's V_gd at 1.2 V peak: -3.79 / -3.11 / -4.21 V before R21's cascode (sheet), -2.33 /
  -2.28 / -2.33 V on the drawing in this run.
- Per-bench CPU: the README's table (link 6194 s in 7 runs, trim 5162 s in 126, calib 1798 s,
  model 1456 s; every job under 60% of its time-out except the link at slow, 1.2 V, 67%:
  pending r27_link_share).
- Not run on this tree: `make mismatch`, `make crossings`, `make diag-window`, the kick bench;
  the datasheet's BER curve comes from `make model` on the CI's clone after the run.
- **Datasheet.** `make model JOBS=4` on the CI's clone of 2649b7e (18:08-18:28 UTC, exit 0;
  build/model/ber.csv, 68 records), then scripts/datasheet.py on that clone's run folder. Its first
  sheet listed peakdet and lpf as schematics in the source column: the sign-off heads a project's
  own extracted netlist "extracted by the project", which the script did not read. Fixed (pytest
  case), and the sheet written again with the fixed script; doc/datasheet.md and its PNGs are
  that sheet.
- **Last run of the session:** `.ci/run` on a clean clone of 92d58e2 (documents, the datasheet
  script's reading fix and the pending list changed since 2649b7e), 18:56-19:35 UTC: exit 0,
  CI wall time 2301 s; auburn_demod, comparator, lpf, outbuf, trimdac SIGNOFF PASS, peakdet OPEN
  (lvs: tool); no job over 60% of its time-out (link longest 1008 s, 56%). The README's figures
  stay those of the 2649b7e run.

## the macro's bench (issue 13), 2026-12-24

`benches/macro_step.sp`, the row macro_delay of signoff/auburn_demod_macro.toml. Two macros, F and
the replica R, 15.5 us from a calibrated start (code 100000, hyst_en = 1, pk, env, mean and out by
.ic, tie held on at mid carrier, then released, half a low chip, the 10% step up at 7 us and down
at 12 us; trapezoidal, reltol 3e-4, tran 2n with 4 ns steps at most). Developed on a stand-in
outside git (build/macro_dev.toml: the five leaves drawn and extracted as in
signoff/auburn_demod.toml, sg13g2_buf_1, and the deck with `.include spice/auburn_demod.spice`,
so the top-level wires are the estimated ones), not on the drawn macro.

- **Figures on the stand-in** (`signoff sim build/macro_dev.toml macro_step --corner tt`, then
  slow and fast, 21:25-21:28 UTC, deck of commit 0e9442e), tt / slow / fast: delay rise 0.688 /
  0.708 / 0.686 us, fall 0.874 / 0.871 / 0.932 us, delay_us 0.874 / 0.871 / 0.932 (row at most
  1.5); kick rise 0.057 / 0.045 / 0.053 mV, fall 0.017 / 0.019 / 0.024 mV; replica's env within
  0.136 / 0.181 / 0.100 mV of F's before each flip, its mean 4.2 / 6.1 / 2.8 mV above F's, no flip
  of R; the mean at 0.40 / 0.42 / 0.37 of the swing before the rise and 0.50 at each corner before
  the fall; ngspice CPU 41 / 50 / 52 s. The committed configuration on the hierarchical sheets
  (`signoff sim signoff/auburn_demod_macro.toml macro_step --corner tt --schematic`, 21:23 UTC):
  0.739 us, kick 0.113 mV, "met on the schematic" until the macro is drawn.
- **The start sat 80 mV off.** The first .ic guess (0.45 V, comparator_kick's common mode) was
  the wrong node's level: env settles at 0.350 / 0.369 / 0.388 V at mid carrier, and the record
  spent its first 3 us falling. Fix: guess 0.37 V. At fast (0.388 V) a slow tail of the peak
  detector still moved the mean after a 3 us tie (delay 0.950 us against 0.934 with the exact
  guess); the tie now lasts 4 us (0.932 us).
- **The mean before the steps.** Released at mid and held low for a whole 5 us chip, the mean
  would stand at 0.37 of the swing before the rise (the first record read 0.42 / 0.48 / 0.37, its
  start still settling): more overdrive than the preamble gives. Half a low chip after the
  release gives the preamble's steady state (0.43 and 0.57 at the chip boundaries for tau2
  17.5 us), less the tie switch's release step (about 2 mV, 0.06 of the swing): 0.40 / 0.42 /
  0.37 before the rise and 0.50 before the fall on the final record, so the fall is the edge with
  the least overdrive and the worse delay.
- **A replica held off by its code alone flipped at 12% depth** (slow). As in comparator_kick, R
  first had F's carrier, tie and .ic with code 111111 (kick at tt 0.062 / 0.026 mV, no drift). But
  31 LSB is only 15.5 / 18 / 21.7 mV, and env - mean reaches 20.6 mV after the rise: R flipped
  at 12% depth at slow (23.3 mV), so its margin at 10% was below 3.4 mV. Fix: R's mean raised as
  well, R tied at a carrier a sixth of the depth higher (1 - depth/3). On the final deck at 12%
  depth (`... macro_step --corner tt` and `slow` with `--at depth=0.12`, 21:28 UTC) R holds, its
  env - mean at most 19.1 / 17.0 mV; at 10% 16.5 / 14.4 / 17.8 mV at tt / slow / fast.
- **The replica's raised mean ramps F - R by 0.3 mV/us** (d/tau2 for d = 5 mV), 0.36 mV over the
  window, six times the kick. First try: an exponential fitted to F - R itself over the 1.5 us
  before the window, which carried the env difference's own step response (F and R in different
  states before the fall) into the extrapolation: fall 0.045 mV against 0.026 without offset; and
  R, released with F, still settled from its higher carrier. Fix: R released at 2 us, F at 4 us;
  the offset d = mean R - mean F decays to 0 as one exponential, fitted through d 1.5 us before
  the window and at its start and taken out; the env difference is taken as it is (its own drift,
  3% of d's, about 0.01 mV over the window): 0.057 / 0.017 mV at tt. What stays unresolved is
  about 0.02 mV (R's env answers the carrier step slightly otherwise than F's when their states
  differ): the kick is 0.02-0.06 mV, against 4-8 mV before R15's cascode, as comparator_kick
  read on the drawn comparator.
- Time-out 10 min: the longest stand-in run took 52 s of CPU; the drawn macro's wiring and a busy
  machine may double it. Not run: the drawn macro (not yet drawn), mismatch, other peaks or
  depths than 0.4 V and 10% (except R's check at 12%, tt and slow).

## the macro's layout (issue 13, parts 1 and 4), 2026-12-24

`layout/auburn_demod.tcl` places the five drawn leaves as subcells, each untouched, and joins them
with straight stripes; `make layout` draws it after the leaves, writes its LEF with Magic's
`lef write -hide`, builds `build/extracted/auburn_demod_iso.spice` and runs `signoff extract
signoff/auburn_demod_macro.toml auburn_demod`.

- **Floorplan.** peakdet in the south-west corner with rf_in (Metal5, 12.8 um onto CC's bottom
  plate) alone on the west edge; the lpf above it, their east faces aligned, so that pk climbs one
  channel between peakdet's and the lpf's ports; the comparator east of the lpf's port corner and
  the trim DAC below it, both turned by Magic's `90v` ((x, y) to (y, x)): the comparator's inputs
  then face the lpf's ports, its load nodes face the DAC's tp and tn, and out, hyst_en and its
  rails leave its east face; outbuf east of the comparator; dout, tie, hyst_en and trim0..5 on
  the east edge; ibias, vdd, vddl, vss on the north edge (ibias at x 267.08 um, above the
  comparator). Size 377.80 x 236.36 um, 89,297 um2 (the leaves alone 47,517 um2: the DAC,
  177 um long, sets the width and leaves the north-east corner empty).
- **Wires** (centre lines, top level only): pk 69.6 um; env 26.6, mean 26.0 (each between the
  lpf's vss tracks carried on to the comparator); dp and dn 33.24 each, 27.3 of it over the DAC
  on Metal4 (which it uses only in its spine band), crossing once in the gap at equal lengths; vbn
  148.9 (peakdet to the DAC's own vbn track, 32.4 over the DAC, 64.0 along the gap to the
  comparator); out 17.1 from the comparator's face (24.9 from its column's end); tie 288.1; dout
  57.9; hyst_en 96.2; ibias 80.0 (22.1 over the comparator); trims 155.7-170.7. Rails 2 um wide:
  three in the channel, three east of the comparator, three along the north edge.
- **Top-level wire capacitance** (`build/extracted/auburn_demod.magic.spice` less each leaf's own
  extraction, cthresh 0): pk 8.25 fF, env 7.76, mean 7.65, vbn 10.28, out 3.24, dp 3.28, dn 3.32
  (their difference 0.04 fF); to vss: 4.81, 7.43, 7.34, 9.95, 1.80, 1.22, 1.26 fF. The estimates in
  spice/auburn_demod.spice were 5, 8, 8, 10 and 5 fF. Couplings: env-mean 1.24 fF, pk-tie
  0.027 fF, tie-vbn 0.094 fF, dp-vbn 0.060 and dn-vbn 0.052 fF; env and mean to rf_in, out or tie
  below 0.01 fF.
- **Crossings.** tie must cross pk once (the lpf's tie port lies between peakdet's pk and the
  lpf's): it runs on Metal2 under a vss track on Metal3 there, then down the channel beside a vss
  column, then east on Metal5 over a vss strip where it crosses vbn. vbn crosses the dp/dn pair in
  the gap unshielded: both are quiet and the crossing is the same for dp and dn.
- **Over a block** (each where the block has none of that metal, or along a port's own empty
  column): tp, tn and vbn on Metal4 over the DAC; ibias on Metal4 over the comparator along its
  own track's lane; the trims' Metal5 stubs over the DAC's spine band; the comparator's vss, vdd,
  out and hyst_en and the DAC's vdd and vddl extended to their faces along empty columns.
- **Sign-off** (`signoff run signoff/auburn_demod_macro.toml --only drc,lvs,pex,lef,faults`,
  22:11 UTC on 454376a after `make layout`): drc no violation; pex 4284 fF of wiring (and the 120
  keepers of floating bar bodies); lef 14 pins, size 377.8 by 236.36 um, no metal outside a PIN or
  OBS; faults 1 of 1; lvs fails with "the schematic holds ideal
  elements, which can't be drawn: cw_pk, cw_env, cw_mean, cw_out, cw_vbn" (the wire loads still in
  spice/auburn_demod.spice); on a scratch copy without them it fails with "in the schematic,
  xpd/XISO uses isolbox, which is neither a defined subcircuit nor a device of the kit" (as
  peakdet:lvs). `signoff extract signoff/auburn_demod_macro.toml auburn_demod` prints "wrote
  build/extracted/auburn_demod.spice", exit 0: the macro's own netlist matches the hierarchical
  schematic.
- **The layout fault** (tests/faults/auburn_demod_env_mean_swap.patch: env on inn, mean on inp;
  still drc-clean), on a copy: `signoff extract` exits 1 with "build/extracted/
  auburn_demod_iso.spice is not an extraction of this cell: devices wired differently in the
  layout: sg13_hv_pmos on xcmp.m1_0.s mean dn, sg13_hv_pmos on xcmp.m1_0.s env dp; ...";
  `--only faults` passes.
- **Time.** `make layout` on a clean clone of 2a13168: 24.6 s wall for everything (xschem, six
  drawings, extractions); the macro's part (draw, LEF, flat extraction, isolbox netlist, signoff
  extract) 6.3 s.
- Drawing: [auburn_demod_layout.png](auburn_demod_layout.png) (`python3 scripts/layout_png.py
  auburn_demod`, 2026-12-24 22:12 UTC, from the extraction of 454376a).

Failures on the way, each with its cause and fix:
- **env's via3 landed on no track** (drc: M3.d and V3.c1 at the comparator's inp). Cause: the
  comparator was placed 11.2 um too high, from the y of inn's label where its x (which the turn
  makes a y) was meant. Fix: the label's x.
- **tie's via2 and via3 stacked on no Metal3** (M3.c1, M3.d). Fix: a 0.3 x 0.6 um pad.
- **366 Gat.b1 and 248 pSD.i errors inside the turned DAC and comparator** on the third drawing.
  Cause: the script loaded the macro saved by the run before and placed the blocks a second time,
  shifted, over the first ones; a turned block alone writes the same GDS as unturned (checked by
  XOR). Fix: the old .mag is deleted before the cell is made.
- **The LEF macro was named by its path, and its size read 75530 x 47272.** Causes: a cell saved
  under a path takes the path as its name; FIXED_BBOX is read in the script's units (microns),
  not Magic's internal ones. Fix: saved from its folder; FIXED_BBOX in microns, from the cell's
  bounding box.
- **dn's label lay beside its metal**, so the extraction named the net xdac.tn. Fix: on tn's
  Metal5 piece.
- **out and hyst_en first left the comparator on Metal4 across its top channel** (tail, pb, hbl and
  six more tracks): a switching wire over the block's sensitive nodes. Fix: both on Metal5 over
  vss strips on Metal4; out's coupling to the comparator's nodes is then within 0.02 fF of the
  comparator alone, hyst_en's to pb 0.249 against 0.233 fF.

Not done: no simulation of the macro (its row and bench are another branch's); no density or
antenna check; the lvs item stays open for the isolbox (a row `auburn_demod_macro:lvs` with a
'tool:' reason, like peakdet:lvs, once the wire loads have left spice/auburn_demod.spice); env's
7.8 fF moves tau1 by about the 8 fF the benches already carry as cw_env.

## integration of the macro (issue 13), 2026-12-24

- **The level above holds connectivity only.** The five estimated wire capacitors left
  spice/auburn_demod.spice (pk 5, env 8, mean 8, out 5, vbn 10 fF, about 0.1 fF/um of an assumed
  run). The whole-macro benches (link, calib, the model bench) now connect
  spice/auburn_demod_wires.spice to their macro instance xdut; scripts/wire_caps.py writes it in
  `make layout` from the macro's extraction (`make wires` renews the committed copy), and
  signoff/auburn_demod_macro.toml holds the committed file equal to the one just built. ngspice
  takes hierarchical node names (xdut.env) on an instance line at the top, so the include needs no
  port of the macro for the inner nets (checked on a two-resistor deck: the node charged as RC
  with the capacitor there). A calib run at tt with the include (`signoff sim
  signoff/auburn_demod.toml calib --corner tt`, 21:53-21:57 UTC, with the include built from the
  macro's first drawing, 2da078b): done
  35.50 us, code 32 at 0.4 and 1.2 V peak, as before.
- **Wiring now used by the benches** (spice/auburn_demod_wires.spice from the drawing as merged in
  04f144a, `make wires` at 22:16 UTC): to vss pk 4.81, env 7.75, mean 8.91, out 1.93, vbn 9.96,
  dp 1.24, dn 1.28, dout 3.87, rf_in 0.79 fF; to the supplies pk 0.63 (vdd) and 2.78 (vddl), out
  1.04 (vdd); between nets dp-dn 1.97, env-mean 0.11, tie-trim0 4.70, trim k to k+1 9.1-9.8 fF;
  nothing from env or mean to rf_in, out, dout, tie or the trims above 0.05 fF. Against the
  estimates: pk 8.2 against 5, env 8.0 against 8, mean 9.1 against 8, out 3.2 against 5, vbn 10.0
  against 10 fF (each its sum over the other nets). The layout's notes (above) give env-mean
  1.24 fF: that sum left in the comparator's own inp-inn coupling (1.03 fF in
  build/extracted/comparator.spice), which the benches already carry; the top level adds 0.11 fF.
- **The macro's sign-off** (`signoff run signoff/auburn_demod_macro.toml`, 22:16-22:18 UTC, the
  tree of bf56c20): SIGNOFF OPEN on lvs alone (the isolbox, pending auburn_demod_macro:lvs, tool);
  lock, rebuilt, lef, pex, drc, spec, faults pass; auburn_demod.area_um2 = 89297. Row macro_delay
  on the whole extracted macro: 0.901 / 0.898 / 0.962 us at tt / slow / fast (rise 0.702 / 0.725 /
  0.702, fall 0.901 / 0.898 / 0.962: the fall has the least overdrive, the mean at 0.50 of the
  swing before it against 0.39 / 0.42 / 0.36 before the rise). Coupling, env - mean against the
  replica when out and dout switch: 0.125 / 0.104 / 0.117 mV on the rise, 0.041 / 0.046 /
  0.030 mV on the fall (the stand-in with estimated wires read 0.057 / 0.045 / 0.053 mV on the
  rise); the replica's env within 0.15 / 0.20 / 0.11 mV of F's before the windows, so the fall's
  figure is at the bench's resolution. ngspice 48 / 49 / 59 s of CPU (10 min time-out). The
  waveforms at tt (env, mean, out, dout of both macros, F - R) were plotted and read: one flip of F
  each way, none of R, F - R flat within 0.2 mV after 6 us.
- **lvs**: the sign-off sends a layout with an isolbox to the kit's KLayout deck and then refuses
  the schematic's isolbox, as for peakdet alone; a planted fault cannot turn that item from pass
  to fail, so the macro's layout fault (env and mean swapped at the comparator) is judged by
  `signoff extract`, whose match of the project's netlist against the schematic exits 1 with
  "is not an extraction of this cell" on the patched copy and 0 on the macro.
- **CI runs of this issue.** Clean clone of 19baa94 beside a copy of shared/, `HOME=$(mktemp -d)
  bash .ci/run`, 22:21-23:02 UTC, nothing else running: exit 0, 2432 s; auburn_demod,
  comparator, lpf, outbuf, trimdac SIGNOFF PASS; auburn_demod_macro and peakdet OPEN (lvs, tool);
  no job over 60% of its time-out (link at slow, 1.2 V 1045 s, 58%). The README's and the
  datasheet's figures come from this run (the datasheet with `make model` and `make soa-sweep` on
  its clone afterwards, 23:04-23:20 UTC). Clean clone of 514ad58 (documents only changed),
  23:20-00:06 UTC: exit 0, 2723 s, the same verdicts; the link at slow, 1.2 V 1128 s, 63% of its
  time-out, over R27's 60%, with the CPU of auburn_demod's benches 3-22% above the run of
  19baa94 on the same netlists (pending r27_link_share, ci_time).
