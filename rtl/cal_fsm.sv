// cal_fsm: start-up offset calibration of the auburn-demod comparator.
//
// A successive-approximation search over the 6-bit trim DAC, run once after
// enable on the 1 MHz calibration clock, on the kit's 1.2 V standard cells.
//
//   IDLE    tie = 1, hyst_en = 1, trim = 100000, done = 0 (also the reset state)
//   SETTLE  10 clocks: env and mean settle on the tied node; hysteresis stays on
//           so the comparator output rests at a rail (no crowbar current in outbuf)
//   SAR     hyst_en = 0 (linear mode, A_cal < 1), bit 5 down to bit 0, 4 clocks a bit:
//             edge e0      set the trial bit
//             e0 .. e2     two clocks for the comparator and the output buffer to settle
//             edge e2      first synchroniser flop samples cmp
//             edge e3      second synchroniser flop
//             edge e4      keep or clear the bit from the second flop; the same edge
//                          sets the next trial bit (so e4 is the next bit's e0)
//   RESTORE tie = 0 (mean released), one clock later hyst_en = 1
//   DONE    done = 1, trim held until en falls
//
// en low at any time returns to IDLE on the next clock edge; rst_n low
// returns to IDLE at once (asynchronous). en comes from the tag's logic on the
// same clock, so it is taken without a synchroniser; cmp comes from the
// analog comparator, asynchronous to clk, and passes through two flops.
//
// Timing from the first clock edge that sees en: SETTLE 10, SAR 6 x 4 = 24,
// RESTORE 1: done rises 35 clocks later (35 us at 1 MHz, row 40 us).
//
// Every output is a flop output: no gate between a flop and a pin.

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,       // comparator decision (outbuf's dout), asynchronous
    output logic       tie,       // 1: mean tied to env (lpf switch on)
    output logic       hyst_en,   // 1: comparator positive feedback on (A > 1)
    output logic [5:0] trim,      // trim DAC code, 100000 = mid scale
    output logic       done
);

    localparam int SETTLE_CLKS = 10;
    localparam logic [5:0] TRIM_MID = 6'b100000;

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        SETTLE  = 3'd1,
        SAR     = 3'd2,
        RESTORE = 3'd3,
        DONE    = 3'd4
    } state_t;

    state_t     state;
    logic [3:0] settle_cnt;   // 0 .. SETTLE_CLKS-1
    logic [2:0] bit_idx;      // bit under trial, 5 down to 0
    logic [1:0] phase;        // clock within the bit, 0 .. 3
    logic       cmp_s1, cmp_s2; // two-flop synchroniser on cmp

    // Synchroniser: runs in every state; reset to 0 so no unknown reaches the SAR.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_s1 <= 1'b0;
            cmp_s2 <= 1'b0;
        end else begin
            cmp_s1 <= cmp;
            cmp_s2 <= cmp_s1;
        end
    end

    // Keep/clear polarity. During SAR both comparator inputs sit on one voltage
    // (tie = 1), so the input difference is 0. The comparator gives dout = 1 when
    // inp - inn lies above its trip point; dout = 1 at zero input therefore means
    // the trip point is below 0. A higher trim code moves the trip point toward
    // more positive inp - inn, so the code must rise: keep the trial bit when the
    // synchronised cmp is 1, clear it when it is 0. The search then ends on the
    // highest code whose trip is still below 0: the trip nearest 0 from below,
    // within one LSB.
    function automatic logic [5:0] decide(input logic [5:0] code, input logic [2:0] b,
                                          input logic keep);
        logic [5:0] c;
        c = code;
        if (!keep) c[b] = 1'b0;
        return c;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            settle_cnt <= '0;
            bit_idx    <= 3'd5;
            phase      <= '0;
            tie        <= 1'b1;
            hyst_en    <= 1'b1;
            trim       <= TRIM_MID;
            done       <= 1'b0;
        end else if (!en) begin
            state      <= IDLE;
            settle_cnt <= '0;
            bit_idx    <= 3'd5;
            phase      <= '0;
            tie        <= 1'b1;
            hyst_en    <= 1'b1;
            trim       <= TRIM_MID;
            done       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state      <= SETTLE;
                    settle_cnt <= 4'd1;
                end
                SETTLE: begin
                    if (settle_cnt == 4'(SETTLE_CLKS)) begin
                        // e0 of bit 5: the trial code 100000 is the idle code already
                        state   <= SAR;
                        hyst_en <= 1'b0;
                        trim    <= TRIM_MID;
                        bit_idx <= 3'd5;
                        phase   <= 2'd0;
                    end else begin
                        settle_cnt <= settle_cnt + 4'd1;
                    end
                end
                SAR: begin
                    phase <= phase + 2'd1;       // 0 (after e0) .. 3 (before e4), wraps
                    if (phase == 2'd3) begin
                        // e4 of this bit: cmp_s2 holds cmp as sampled at e2
                        if (bit_idx == 3'd0) begin
                            trim  <= decide(trim, bit_idx, cmp_s2);
                            tie   <= 1'b0;
                            state <= RESTORE;
                        end else begin
                            // keep/clear this bit and set the next trial bit
                            trim    <= decide(trim, bit_idx, cmp_s2)
                                       | (6'b000001 << (bit_idx - 3'd1));
                            bit_idx <= bit_idx - 3'd1;
                        end
                    end
                end
                RESTORE: begin
                    hyst_en <= 1'b1;
                    done    <= 1'b1;
                    state   <= DONE;
                end
                DONE: begin
                    // hold trim, tie = 0, hyst_en = 1, done = 1 until en falls
                end
                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

endmodule
