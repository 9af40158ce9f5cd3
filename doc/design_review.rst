Design review: cases of the second review
=========================================

The second review of the plan read the plan and the specification only; nothing was simulated.
Each case that held for the plan is kept here, in short, with what the project does about it.
The project's rows named below are in the sign-off configuration (``signoff/auburn_demod.toml``).

Case 1: hysteresis width under mismatch
---------------------------------------

*Held for the plan.* In weak inversion the window is about 2 n (kT/q) ln A wide, so a few percent
of mismatch in the mirror ratio A moves it by several millivolts, most at the fast corner (125 C).
The plan's hysteresis row had no mismatch samples and the link runs without mismatch, so a seed
with a 20 mV window would pass every row, while half of it plus the allowed centre error
approaches the 15 mV half swing of a 0.4 V carrier at 10% depth.

What the project does: the row ``hysteresis_mismatch`` holds ``trim.hyst_mv`` to the
specification's 6-16 mV on every one of 40 mismatch seeds at each of the three corners (the same
samples as the centre row). With the first-cut loads (12 and 14 um2 a side) the 120 seeds give
9.1-13.5 mV at tt, 8.0-12.3 mV at slow and 10.5-14.5 mV at fast (whole sign-off run,
2026-12-23): the row is met, with 1.5 mV of margin at fast.

Case 2: level shifters at high vdd and low vddl
-----------------------------------------------

*Held for the plan.* The three locked corners move vdd and vddl together, so no run put a
vddl-to-vdd shifter in its hardest case: slow silicon, -40 C, vdd 3.6 V, vddl 1.08 V, where the
hv NMOS with a few tenths of a volt of overdrive must overcome PMOS devices driven from 3.6 V.
A stuck tie shifter would keep the mean shorted to the envelope after calibration and no data
would ever be decoded.

What the project does: the bench ``shifters`` switches ``tie`` (through the lpf's switch, seen on
env and mean) and ``hyst_en`` (the comparator's shifted gate node) both ways. The row ``shifters``
requires no failed check at every corner, and ``shifters_hv_low`` at the slow corner with vdd
raised to 3.6 V (vddl stays 1.08 V). Both gate CI, and both are met: the shifted nodes reach
within a few nanovolts of each rail in every case.

Case 3: the fast-acquire option
-------------------------------

*Held for the plan.* The option shunted R2 for 20 clocks after RESTORE. It helps only when the
preamble follows calibration at once, as it did in the planned link record; after an idle carrier
the shunt ends with env equal to mean and the later preamble settles with the full tau2.

What the project does: the option is not built (no FSM output, no switch in the lpf); the
preamble is settled by tau2 alone. The link record leaves the carrier unmodulated after
calibration and starts the preamble at 64 us, 24 us after the latest allowed done.
