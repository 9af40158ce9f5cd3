`timescale 1ns / 1ps

module fsm_bench;

    localparam real T_CLK    = 1000.0;   // 1 MHz
    localparam real T_IN     = 100.0;    // en after its clock edge
    localparam int  K_SAR    = 10;       // first trial
    localparam int  K_LAST   = 34;       // bit 0 decided
    localparam int  K_DONE   = 35;       // done rises
    localparam int  MAX_CLKS = 400000;   // watchdog

    logic       clk = 1'b0, rst_n = 1'b1, en = 1'b0;
    logic       tie, hyst_en, done, cmp;
    logic [5:0] trim;

    real vd_mv, data_mv = 0.0;
    real os_mv = 0.0, lsb_mv = 0.6, hyst_mv = 10.0, t_set_ns = 1900.0;

    cal_fsm u_dut (
        .clk, .rst_n, .en, .cmp, .tie, .hyst_en, .trim, .done
    );

    trim_loop u_loop (
        .vd_mv, .os_mv, .lsb_mv, .hyst_mv, .t_set_ns, .trim, .hyst_en, .dout (cmp)
    );

    always #(T_CLK / 2) clk = ~clk;

    // env = mean while tied
    always @* vd_mv = (tie === 1'b1) ? 0.0 : data_mv;

    // ---- reference: edges since edge 0 (-1: idle)
    int      k = -1;
    realtime t_edge0 = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)          k <= -1;
        else if (!en)        k <= -1;
        else if (k < K_DONE) k <= k + 1;
        if (rst_n && en && k == -1) t_edge0 = $realtime;
    end

    function automatic real trip_at(input int code);
        return os_mv + lsb_mv * (code - 32);
    endfunction

    // code after j decisions; bit kept when dout = 1 at vd = 0
    function automatic logic [5:0] ref_code(input int j);
        logic [5:0] c;
        c = '0;
        for (int n = 0; n < j; n++) begin
            c[5 - n] = 1'b1;
            if (!(0.0 > trip_at(int'(c)))) c[5 - n] = 1'b0;
        end
        return c;
    endfunction

    function automatic int ideal_code();
        int best;
        best = 0;
        for (int c = 1; c < 64; c++)
            if ((trip_at(c) < 0 ? -trip_at(c) : trip_at(c)) <
                (trip_at(best) < 0 ? -trip_at(best) : trip_at(best))) best = c;
        return best;
    endfunction

    task automatic expected(input int kk, output logic e_tie, output logic e_hyst,
                            output logic [5:0] e_trim, output logic e_done);
        int j;
        if (kk < K_SAR) begin
            {e_tie, e_hyst, e_trim, e_done} = {1'b1, 1'b1, 6'b100000, 1'b0};
        end else if (kk < K_LAST) begin
            j = (kk - K_SAR) / 4;
            {e_tie, e_hyst, e_done} = {1'b1, 1'b0, 1'b0};
            e_trim = ref_code(j) | (6'b000001 << (5 - j));
        end else if (kk == K_LAST) begin
            {e_tie, e_hyst, e_done} = {1'b0, 1'b0, 1'b0};
            e_trim = ref_code(6);
        end else begin
            {e_tie, e_hyst, e_done} = {1'b0, 1'b1, 1'b1};
            e_trim = ref_code(6);
        end
    endtask

    // ---- checks
    int    checks = 0, failures = 0, cals = 0, cals_expected = 0;
    string where = "start";

    task automatic fail(input string what);
        failures++;
        $display("fail: %s: %s", where, what);
    endtask

    task automatic check_outputs(input string when_);
        logic e_tie, e_hyst, e_done;
        logic [5:0] e_trim;
        expected(k, e_tie, e_hyst, e_trim, e_done);
        checks += 4;
        if (tie !== e_tie)
            fail($sformatf("%s, edge %0d: tie %b, expected %b", when_, k, tie, e_tie));
        if (hyst_en !== e_hyst)
            fail($sformatf("%s, edge %0d: hyst_en %b, expected %b", when_, k, hyst_en, e_hyst));
        if (trim !== e_trim)
            fail($sformatf("%s, edge %0d: trim %b, expected %b", when_, k, trim, e_trim));
        if (done !== e_done)
            fail($sformatf("%s, edge %0d: done %b, expected %b", when_, k, done, e_done));
    endtask

    // every clock, half a period after its edge
    always @(negedge clk) check_outputs("clock");

    // reset acts at once
    always @(negedge rst_n) begin
        #1;
        check_outputs("reset");
    end

    // done 35 clocks after edge 0; code within 1 LSB
    always @(posedge done) begin
        int ideal;
        checks += 2;
        cals++;
        if ($realtime - t_edge0 != K_DONE * T_CLK)
            fail($sformatf("done %0.1f clocks after edge 0, expected %0d",
                           ($realtime - t_edge0) / T_CLK, K_DONE));
        ideal = ideal_code();
        if (int'(trim) - ideal > 1 || ideal - int'(trim) > 1)
            fail($sformatf("final code %0d, ideal %0d", trim, ideal));
    end

    // ---- stimulus
    task automatic set_case(input real os, input real lsb, input real t_set);
        if (t_set >= 2 * T_CLK - 50.0) $fatal(1, "settling %0.0f ns beyond two clocks", t_set);
        os_mv    = os;
        lsb_mv   = lsb;
        t_set_ns = t_set;
        where    = $sformatf("os %0.3f mV, lsb %0.2f mV, t_set %0.0f ns", os, lsb, t_set);
    endtask

    task automatic en_low(input int n);
        @(posedge clk) #(T_IN) en = 1'b0;
        repeat (n) @(posedge clk);
    endtask

    task automatic calibrate();
        @(posedge clk) #(T_IN) en = 1'b1;
        repeat (K_DONE + 3) @(posedge clk);
        cals_expected++;
    endtask

    // en falls after edge kd (kd = -1: a pulse between two edges)
    task automatic drop_en(input int kd);
        @(posedge clk) #(T_IN) en = 1'b1;
        if (kd < 0) begin
            #300 en = 1'b0;
        end else begin
            repeat (kd + 1) @(posedge clk);
            #(T_IN) en = 1'b0;
            if (kd >= K_DONE) cals_expected++;
        end
        repeat (3) @(posedge clk);
        calibrate();
        en_low(2);
    endtask

    // rst_n low between edges kr and kr + 1, held over two edges, en kept high
    task automatic reset_in(input int kr);
        @(posedge clk) #(T_IN) en = 1'b1;
        repeat (kr + 1) @(posedge clk);
        if (kr >= K_DONE) cals_expected++;
        #300 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #300 rst_n = 1'b1;
        repeat (K_DONE + 3) @(posedge clk);
        cals_expected++;
        en_low(2);
    endtask

    // ---- model known answers (its own instance)
    real        ka_vd = 0.0, ka_os = 6.0, ka_lsb = 0.6, ka_h = 10.0, ka_ts = 500.0;
    logic [5:0] ka_trim = 6'd22;
    logic       ka_hyst = 1'b0, ka_dout;

    trim_loop u_ka (
        .vd_mv (ka_vd), .os_mv (ka_os), .lsb_mv (ka_lsb), .hyst_mv (ka_h), .t_set_ns (ka_ts),
        .trim (ka_trim), .hyst_en (ka_hyst), .dout (ka_dout)
    );

    task automatic ka(input real vd, input logic [5:0] code, input logic hy, input logic want);
        ka_vd = vd;
        ka_trim = code;
        ka_hyst = hy;
        #(1.1 * ka_ts);
        checks++;
        if (ka_dout !== want)
            fail($sformatf("model: vd %0.2f mV, code %0d, hyst_en %b: dout %b, expected %b",
                           vd, code, hy, ka_dout, want));
    endtask

    task automatic model_known_answers();
        where = "model";
        // trip at code 22: 6 + 0.6 (22 - 32) = 0
        ka(+0.1, 6'd22, 1'b0, 1'b1);
        ka(-0.1, 6'd22, 1'b0, 1'b0);
        // code 42: trip +12 mV (higher code, trip more positive)
        ka(11.9, 6'd42, 1'b0, 1'b0);
        ka(12.1, 6'd42, 1'b0, 1'b1);
        // window +-5 mV about the trip at code 22
        ka(-5.1, 6'd22, 1'b1, 1'b0);
        ka(+4.9, 6'd22, 1'b1, 1'b0);
        ka(+5.1, 6'd22, 1'b1, 1'b1);
        ka(-4.9, 6'd22, 1'b1, 1'b1);
        ka(-5.1, 6'd22, 1'b1, 1'b0);
        // not before t_set
        ka_vd = +1.0;
        ka_hyst = 1'b0;
        #(0.9 * ka_ts);
        checks++;
        if (ka_dout !== 1'b0) fail("model: dout moved before t_set");
        #(0.2 * ka_ts);
        checks++;
        if (ka_dout !== 1'b1) fail("model: dout not moved after t_set");
    endtask

    real fracs [4] = '{0.0, 0.1, 0.5, 0.9};
    real lsbs  [2] = '{0.6, 0.83};
    real tsets [2] = '{200.0, 1900.0};
    real offs  [2] = '{3.1, -7.7};

    initial begin
        #10 rst_n = 1'b0;
        #600 rst_n = 1'b1;
        model_known_answers();
        en_low(2);

        // offsets over the trim range and beyond, both signs and zero
        foreach (lsbs[l]) foreach (tsets[t]) begin
            for (int c = 0; c < 64; c++) foreach (fracs[f]) begin
                set_case(-lsbs[l] * (c + fracs[f] - 32.0), lsbs[l], tsets[t]);
                calibrate();
                en_low(2);
            end
            set_case(-lsbs[l] * (-5.0 - 32.0), lsbs[l], tsets[t]);
            calibrate();
            en_low(2);
            set_case(-lsbs[l] * (70.0 - 32.0), lsbs[l], tsets[t]);
            calibrate();
            en_low(2);
        end

        // en dropped in every state
        foreach (offs[o]) for (int kd = -1; kd <= K_DONE + 2; kd++) begin
            set_case(offs[o], 0.6, 1900.0);
            where = $sformatf("%s, en low after edge %0d", where, kd);
            drop_en(kd);
        end

        // reset in every state, mid-search included
        foreach (offs[o]) for (int kr = 0; kr <= K_DONE + 2; kr++) begin
            set_case(offs[o], 0.6, 1900.0);
            where = $sformatf("%s, reset after edge %0d", where, kr);
            reset_in(kr);
        end

        where = "end";
        checks++;
        if (cals != cals_expected)
            fail($sformatf("%0d calibrations ended in done, expected %0d", cals, cals_expected));
        $display("calibrations = %0d", cals);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        repeat (MAX_CLKS) @(posedge clk);
        $fatal(1, "watchdog: %0d clocks", MAX_CLKS);
    end

endmodule
