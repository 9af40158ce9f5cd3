# auburn-demod reference manual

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

### Verification

| test | what it checks | command |
|---|---|---|
| fsm_bench | cal_fsm around a model of the comparator and trim DAC (model/trim_loop.sv): every output against its expected state at every clock, offsets over the trim range, `en` dropped in every state, reset in mid-search, done 35 clocks after edge 0, final code within 1 LSB | `make fsm-bench` |
| fsm_reset | every flop unknown at start; outputs unknown after reset | `make fsm-reset` |
| fsm_flow | the stock ORFS flow on ihp-sg13g2 at 1 MHz, corners slow and fast, 5% derate: violations, worst setup and hold slack | `make fsm-flow` |
