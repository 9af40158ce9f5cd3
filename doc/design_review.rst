Design review
=============

One table holds every finding: R1-R12 from the review of the plan, the three cases of its second
reading, and R13-R20 from the review of the first circuit. Runs are ``signoff sim`` (``S`` below:
``signoff sim signoff/auburn_demod.toml``) or ``make`` targets on 2026-12-23, one ngspice thread a
run; each row says whether its figure comes from the schematic or from the extracted core
(comparator and trim DAC drawn in Magic, capacitance only). The design notes (doc/notes.md)
carry the commands and the full figures; ``signoff/pending`` carries what is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it, and its result
   * - R1
     - calibration with the feedback fully off nulls the output stage, not the mirror ratio:
       25-45% of seeds outside +-3 mV
     - high
     - switched cross fingers: A = 8/7 in data mode, A_cal = 6/7 while the SAR runs
     - trim bench, 40 seeds a corner (``S trim --samples 40``): centre -1.54 to +0.62 mV over 120
       seeds on the first circuit (schematic); on the compact drawn core, in the CI run of
       97c7116: centre -1.38 to +0.52 mV over 120 seeds, calibration-mode window 0 (at most
       2e-7 mV) on every seed; first circuit's diagnostic (+5 mV on M8): centre moved 0.56 mV
   * - R2
     - loads sized for untrimmed matching make the comparator 1-4 us slow
     - high
     - small trimmed loads, tail 5 uA, cascoded pair; the DAC sinks at the pair's drains
     - comparator_step at 4 mV beyond the trip: 0.42 / 0.43 / 0.46 us schematic; extracted
       0.70 / 0.72 / 0.71 us on the first drawing, 0.471 / 0.497 / 0.479 us on the compact load
       row (tt / slow / fast, 2026-12-24); at the eight crossings 0.43-0.56 us, over 0.5 us at
       three (pending ``budget_comparator_delay_drawn``); the link's delay row runs on the
       extracted core in CI
   * - R3
     - tau1, tau2 in rhigh spread 0.54-1.6x: 29% residual at slow, 4 mV ripple at fast
     - medium
     - R1 and R2 in rppd, tau2 17.5 us
     - lpf bench: tau1 0.242 / 0.278 / 0.209 us, tau2 17.6 / 20.8 / 14.7 us; link prints
       first_high_frac 0.797 / 0.824 / 0.841 at slow / tt / fast, 0.4 V (CI run of 97c7116; plan
       0.85), pending ``review_r3_first_high`` with three attempts (design notes, lpf): any R2
       tops out near 0.82 at slow; a fast-acquire step from the first falling dout reaches 0.975
       on a patched copy but needs FSM and macro ports
   * - R4
     - trim bench judges a stand-in for the SAR
     - medium
     - cal_fsm through d_cosim decides on dout of comparator, DAC and outbuf
     - nominal seed: trim code 31-32, static search 32, calib code 31 at every corner and at the
       eight crossings (within 1 LSB); CI run of 97c7116 (compact core): trim code 31, static
       search 32, calib code 31 at 0.4 and 1.2 V, at tt, slow, fast
   * - R5
     - ramp overshoot inflates the hysteresis
     - medium
     - 0.05 mV/us within 2 mV of each trip
     - half-rate runs moved hyst_mv 0.15 / 0.14 / 0.18 mV on the first circuit and 0.177 /
       0.163 / 0.187 mV on the drawn core (tt / slow / fast, < 0.2); ramp reader's pytest cases
   * - R6
     - a fixed-delay model misses the minimum depth
     - medium
     - integrating comparator in the model (g, Q and an edge's own t0, fitted on steps of 3,
       5, 8 mV through the lpf's own outputs)
     - model bench at tt (run m3 in the design notes): model delays within 1.85% of the
       transistors' at the six steps; model_depth_gap 0 pp (5.7% and 5.7%); in the CI run of
       97c7116 (compact core) within 2.62%, 0 pp (4.8% and 4.8%)
   * - R7
     - a transistor depth search does not fit CI
     - medium
     - short records from a calibrated start; link run time measured
     - README run times; the model bench's depth search: two waves of short records from a
       calibrated start, 605 s at tt with two ngspice runs at once (run m3); 789 s with four
       at once in the CI run of 97c7116, whose whole CI took 49.7 min (pending ``ci_time``)
   * - R8
     - crowbar while out rests at outbuf's trip
     - medium
     - hysteresis on in IDLE and SETTLE; outbuf's first stage limited to 1 uA
     - calib idd_cal_ua 9.2-9.4 uA (budget 12) at every corner and crossing (schematic)
   * - R9
     - the MSB decided before the tied node settles
     - medium
     - RB 0.5 Mohm (the detector's gate settles before the SAR at slow); tie from n1
     - revised measure, env - mean before each SAR decision: at most 0.096 mV (0.19 LSB) at the
       three corners, 0.082 mV at the crossings (schematic)
   * - R10
     - envelope gain below 0.85
     - low
     - detector in an isolated p-well; budget 0.75
     - peakdet bench: gain >= 0.766 at 0.25 V at every corner, >= 0.763 at the crossings
   * - R11
     - scorer window and delay counted from different points
     - medium
     - both from the source's 50% points
     - score_link pytest: dout shifted by 1.4 us right, by 1.6 us wrong
   * - R12
     - minimum decodable depth overstated
     - low
     - budget about 5%
     - model bench at tt prints both: model 5.7%, transistors 5.7% (5.45% fails), 0.4 V peak;
       compact core (CI run of 97c7116): 4.8% and 4.8% (4.55% fails)
   * - case 1
     - hysteresis width under mismatch unbounded by any row
     - medium
     - own row ``hysteresis_mismatch``: 6-16 mV on every one of 40 seeds a corner
     - trim, 40 seeds: 8.17-12.51 / 6.97-11.22 / 9.55-13.64 mV (schematic; slow margin 0.97 mV);
       compact drawn core (CI run of 97c7116): 8.01-13.14 / 6.73-11.78 / 9.54-14.43 mV (slow
       margin 0.73 mV)
   * - case 2
     - level shifters at vdd 3.6 V and vddl 1.08 V never run
     - medium
     - own rows ``shifters`` and ``shifters_hv_low``
     - shifters bench: 0 failed checks at every corner, at ss -40 C 3.6 V, and at the crossings
   * - case 3
     - fast-acquire step helps only a preamble that follows calibration at once
     - low
     - not built; tau2 alone settles the preamble
     - link record leaves the carrier idle 24 us after the latest done
   * - R13
     - leaf sheets are grids of labelled devices, not diagrams
     - medium
     - all five sheets redrawn: signal left to right, supplies top and bottom, wires, instance
       arrays
     - netgen: each redrawn netlist "match uniquely" with the one it replaced (commands in the
       design notes)
   * - R14
     - widest mismatch window, extraction and slow passives push the weakest 0.4 V edge past
       1.5 us
     - high
     - A = 8/7 on larger units (window 5% narrower), cascoded pair (no kick dips), DAC off the
       load nodes
     - first circuit, schematic: link at 0.4 V, 16 seeds at slow and 16 at fast (``make
       mismatch``): 0 chip errors, worst edge 1.048 / 1.096 us; forced widest window (``make
       diag-window``, -8.49 / +7.18 mV at ff, 125 C, 2.7 V, wcs): 0 errors, 1.383 us (nominal
       window there 1.219 us). Drawn core (extracted comparator and DAC): 32 seeds, 0 chip
       errors, worst edge 1.040-1.174 us at slow and 1.032-1.144 us at fast; window forced to
       +6.44 / -8.14 mV at ff, 125 C, 2.7 V, wcs: 0 errors, 1.344 us (1.274 us unforced).
       Compact load row (2026-12-24): 8 seeds at slow and 8 at fast, 0 chip errors, worst edge
       0.989 / 0.944 us; the forced-window run not repeated on it
   * - R15
     - comparator kicks env 4-8 mV and mean 1 mV on every flip
     - medium
     - PMOS cascodes between the pair and the load nodes
     - comparator_kick (steps of 3, 5, 8 mV through the lpf's own R and C): kick on env 7.6 ->
       0.09 mV, on mean 1.2 -> 0.01 mV at tt; delay at 3 mV through the lpf 1.07 -> 0.63 us
       (schematic); extracted core: kick on env 0.27 / 0.25 / 0.26 mV, on mean 0.007 / 0.006 /
       0.007 mV at tt / slow / fast on the first drawing, 0.053 / 0.052 / 0.043 mV and 0.007 /
       0.006 / 0.007 mV on the compact load row
   * - R16
     - corners not closed until the crossings run
     - medium
     - ``make crossings`` (corners/crossings.toml, eight crossings)
     - schematic, first comparator: every row met but tau2 (14.28 us at ss -40 C bcs, 21.47 us
       at ff 125 C wcs; budget 14.5-21) and the mean's 40 us residual (16.7%, 15.7%; plan 15%):
       passive spread, no R2-C2 size meets both ends. Drawn core: the same two misses (pending
       ``crossings_passive_spread``) and the comparator delay at 4 mV 0.63-0.79 us against its
       0.5 us budget, 0.43-0.56 us on the compact load row (over 0.5 us at ss -40 C 3.6 V, sf
       125 C, fs 125 C; pending ``budget_comparator_delay_drawn``); every specification row met.
       Three attempts on the passive spread (design notes, lpf): a varactor C2 meets both ends
       but is not among the specification's devices
   * - R17
     - the review in two files and formats
     - low
     - this table; one documentation folder (doc/)
     - this file
   * - R18
     - ripple 1.53 mV and tau2 14.4 us at fast
     - low
     - R1A 92 kohm, R1B 468 kohm, R2 5.14 Mohm
     - peakdet and lpf benches at fast: ripple 1.40 mV, tau2 14.72 us (schematic)
   * - R19
     - the second circuit fault has no short bench
     - medium
     - row env_fall_slew on the peakdet bench's fall slew (at least 0.2 V/us, every corner),
       read over a fixed 1 us window so that a weak sink still gives a figure
     - ``S peakdet --corner tt,slow,fast``: 0.226 / 0.212 / 0.243 V/us (schematic); the planted
       sink at a tenth (``--only faults``): 0.019 / 0.017 / 0.022 V/us, row failed at every
       corner (and again in the faults stage of the CI run of 97c7116); the model bench on a
       patched copy (comparator of commit 4abdf69): s_fall 0.235 -> 0.024 V/us, the model's
       minimum depth 5.7% -> above 20% (no depth decodes up to 20%), tt
   * - R20
     - files open with summaries; comments repeat
     - low
     - labels and one reason a device group; explanations in the design notes; the FSM's
       states and timing in the reference manual (section Calibration FSM), rtl/ opening with
       its timescale and module
     - the sheets, benches, spice/, layout/, scripts/ and rtl/ open with their title line,
       shebang or code; bench, layout and FSM descriptions in the reference manual
       (doc/reference.md); rtl/'s behaviour unchanged (fsm_bench passes on the old and the new
       cal_fsm.sv); the peak detector bench's and the trim bench's descriptions moved there
       too (2026-12-24)
   * - R21
     - MDET's gate-drain voltage past 3.6 V at 1.2 V peak (-3.79 V tt, -4.21 V fast)
     - high
     - MDET's drain on dd, the source of a cascode MC whose gate sits two diodes (MD1, MD2) above
       pk, all in MDET's isolated p-well; MK's drain moved from vdd to p1; on the drawing g and ks
       kept off high-impedance nets, and MPK holds ks about 6 mV above vss so CKS stays within vdd
     - project row soa_peakdet (benches/soa_peakdet.sp, scripts/soa.py with tests/test_soa.py,
       a known overstress among its cases), in the clean-clone CI of 2649b7e on the drawn
       peakdet: 3.3 / 2.7 / 3.6 V at tt / slow / fast (the supply across the isolbox), MDET
       largest V_gd magnitude 2.33 / 2.28 / 2.33 V (before: 3.79 / 3.11 / 4.21 V on the sheet); largest input peak
       within 3.6 V 1.93 V (``make soa-sweep``, tt, worst of three)
   * - R22
     - ``make typ`` fails on a fresh clone (no comparator.mag)
     - high
     - typ, calib, corners, mismatch and crossings depend on ``layout``; ``make datasheet`` makes
       ``make model`` first when its records are missing
     - fresh clone of 7b6a1ad, ``HOME=$(mktemp -d) make typ``: exit 0 in 573 s, 0 chip errors
       (design notes, integration of the drawn leaves); the clean-clone CI of 2649b7e builds
       every layout from an empty build folder
   * - R23
     - every transistor row printed as met on the schematic; the macro has no layout, GDS or LEF
     - medium
     - peakdet, lpf and outbuf drawn (``layout/*.tcl``), each with its configuration and layout key;
       sg13g2_buf_1 taken from the kit's library layout; the macro assembled by
       layout/auburn_demod.tcl with its LEF (Magic's lef write); the level above holds
       connectivity only and the whole-macro benches take the wiring between the blocks from the
       macro's extraction (spice/auburn_demod_wires.spice, scripts/wire_caps.py,
       tests/test_wire_caps.py, held equal to the built one by the macro's [[rebuilt]]);
       signoff/auburn_demod_macro.toml with its row macro_delay on the whole extracted macro and
       the layout fault tests/faults/auburn_demod_env_mean_swap.patch
     - clean-clone CI of 19baa94: auburn_demod SIGNOFF PASS with no row on the schematic;
       lpf.toml, outbuf.toml, comparator.toml, trimdac.toml PASS; auburn_demod_macro.toml OPEN on
       its lvs alone and peakdet.toml likewise (the isolbox refused: pending
       auburn_demod_macro:lvs and peakdet:lvs, tool:; ``signoff extract`` matches each netlist in
       their stead); the macro's drc, pex, lef pass, macro_delay 0.901 / 0.898 / 0.962 us at
       tt / slow / fast, the decision's step on env - mean 0.125 / 0.104 / 0.117 mV, its layout
       fault caught by the match; area 89,297 um2
   * - R24
     - Magic extracts no isolbox
     - medium
     - build/extracted/peakdet_iso.spice: Magic's extraction plus the isolbox sized from the drawn
       well (scripts/iso_netlist.py, tests/test_iso_netlist.py), peakdet's ``extracted``
     - MDET's body on pk in that netlist; its gain 0.854 / 0.873 / 0.816 against 0.869 / 0.887 /
       0.831 on the sheet, 1.5-1.8% low, not within 1% (pending review_r24_gain_extracted, with
       the extraction's TopMetal1-to-substrate charge on CC's plate as the analysed cause)
   * - R25, R26
     - frame-start acquisition and carrier loss
     - high (for the mode)
     - not built (pending mode_fast_acquire)
     - none yet
   * - R27
     - every new row a link-length run
     - medium
     - new benches are short (soa_peakdet, peakdet_gain, lpf_tau2, outbuf_delay, macro_step from a
       calibrated start, 15.5 us); decks print their CPU time and ``make check`` prints each
       bench's CPU and wall time against its time-out (scripts/bench_times.py); the lpf's bars
       joined for the whole-macro runs
     - README's run-time table from the clean-clone CI of 19baa94 (2432 s): every job under 60% of
       its time-out, the link at slow, 1.2 V nearest (58%; 63% in the CI of 514ad58, 67% in that
       of 2649b7e: pending r27_link_share); macro_step 48 s of CPU at most (8% of 10 min)
   * - R28
     - model_depth_gap printed as 8.88e-16; stale figures
     - low
     - the model bench rounds the depths and the gap to its searches' resolution
     - model_depth_gap reads 0 in the CI of 2649b7e; README, datasheet and pending refreshed from
       that run
