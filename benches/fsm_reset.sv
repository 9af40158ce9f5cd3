`timescale 1ns / 1ps

module fsm_reset;

    localparam real T_CLK = 1000.0;   // 1 MHz
    localparam real T_IN  = 100.0;    // inputs after their clock edge

    logic       clk = 1'b0, rst_n = 1'b1, en = 1'b0, cmp = 1'b0;
    logic       tie, hyst_en, done;
    logic [5:0] trim;

    cal_fsm u_dut (
        .clk, .rst_n, .en, .cmp, .tie, .hyst_en, .trim, .done
    );

    int checks = 0, unknown = 0;

    string names [9] = '{"done", "trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]",
                         "trim[5]", "hyst_en", "tie"};

    task automatic count(input string when_);
        logic [8:0] outs;
        outs = {tie, hyst_en, trim, done};
        checks += 9;
        for (int i = 0; i < 9; i++)
            if (outs[i] === 1'bx || outs[i] === 1'bz) begin
                unknown++;
                $display("unknown: %s: %s", when_, names[i]);
            end
    endtask

    // dout's stand-in: a defined level, toggled every 3 us
    always #3000 cmp = ~cmp;

    initial begin
        // every output flop starts unknown
        #5;
        begin
            logic [8:0] outs;
            outs = {tie, hyst_en, trim, done};
            for (int i = 0; i < 9; i++)
                if (outs[i] !== 1'bx)
                    $fatal(1, "%s known before reset: the test cannot see a missed reset",
                           names[i]);
        end

        // asynchronous reset, no clock yet
        #5 rst_n = 1'b0;
        #1 count("reset, no clock");

        // clock runs under reset
        repeat (3) begin
            #(T_CLK / 2 - 1) clk = 1'b1;
            #(T_CLK / 2) clk = 1'b0;
            count("reset, clocked");
        end

        // released between edges, en low
        #(T_IN) rst_n = 1'b1;
        repeat (3) begin
            #(T_CLK / 2 - T_IN) clk = 1'b1;
            #(T_IN) ;
            #(T_CLK / 2 - T_IN) clk = 1'b0;
            #(T_IN) count("released, en low");
        end

        // en high: one calibration to done and beyond
        en = 1'b1;
        repeat (40) begin
            #(T_CLK / 2 - T_IN) clk = 1'b1;
            #(T_IN) ;
            #(T_CLK / 2 - T_IN) clk = 1'b0;
            #(T_IN) count("calibrating");
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
