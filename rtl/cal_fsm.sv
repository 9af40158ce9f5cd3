`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic       en,        // same clock, no synchroniser
    input  logic       cmp,       // outbuf's dout, asynchronous
    output logic       tie,       // 1: mean tied to env
    output logic       hyst_en,   // 1: hysteresis on
    output logic [5:0] trim,      // trim DAC code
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
    logic [3:0] settle_cnt;       // 1 .. SETTLE_CLKS
    logic [2:0] bit_idx;          // bit under trial
    logic [1:0] phase;            // clock within the bit
    logic       cmp_s1, cmp_s2;   // cmp synchroniser

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_s1 <= 1'b0;
            cmp_s2 <= 1'b0;
        end else begin
            cmp_s1 <= cmp;
            cmp_s2 <= cmp_s1;
        end
    end

    // cmp = 1 keeps the bit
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
                        // first trial: mid code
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
                    phase <= phase + 2'd1;
                    if (phase == 2'd3) begin
                        // cmp_s2: cmp sampled two clocks after the trial
                        if (bit_idx == 3'd0) begin
                            trim  <= decide(trim, bit_idx, cmp_s2);
                            tie   <= 1'b0;
                            state <= RESTORE;
                        end else begin
                            // decide, then next trial bit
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
                    // code held until en falls
                end
                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

endmodule
