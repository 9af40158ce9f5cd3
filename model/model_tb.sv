// model_tb: link records, bit-error records and comparator steps on auburn_demod_model
`timescale 1ns / 1ps

module model_tb;

    // ---- link record (benches/link.sp): 5 us chips from 64 us, 0.25 us ramps on the boundaries
    localparam real T_REL   = 37.5e-6;  // tie released: calibration done
    localparam real T_START = 64.0e-6;  // first chip boundary
    localparam real T_CHIP  = 5.0e-6;
    localparam real T_RAMP  = 0.25e-6;  // modulation ramp, centred on its boundary
    localparam real T_WIN   = 1.5e-6;   // a chip is judged from here to its end
    localparam int  N_PRE   = 8;        // preamble chips: bits 1111
    localparam int  MAX_CHIPS = 2_000_100;

    // ---- comparator steps (model bench, the lpf-driven step deck)
    localparam real S_T0    = 2.0e-6;   // first step block
    localparam real S_EVERY = 11.5e-6;  // one block a step
    localparam real S_UNTIE = 4.0e-6;   // tie released, within a block
    localparam real S_PRE   = 4.5e-6;   // 5 mV beyond the opposite trip
    localparam real S_STEP  = 5.5e-6;   // the step beyond the trip
    localparam real S_EDGE  = 10.0e-9;
    localparam real S_BACK  = 5.0e-3;   // V, pre level beyond the opposite trip

    // ---- plusargs
    string  mode;                       // link (fixed pattern), ber (PRBS), step
    string  trace;                      // optional: time, a_pk, env, mean, dout every 0.1 us
    integer fd;
    integer bits, seed, noise_seed, noise_clks, n_t0_rise, n_t0_fall, n_tm, n_td, max_errors;
    real    dt, vpk, depth, noise_rms, probe_t, cm;
    real    k_pd, v_loss, tau1, t_d, s_fall, tau2, t_m, v_tie, c_off, h, g, q_flip, t0_rise, t0_fall;
    real    od [0:2];

    logic   clk, rst_n, tie, dout;
    real    a_pk, env, mean;

    auburn_demod_model dut (
        .clk(clk), .rst_n(rst_n), .a_pk(a_pk), .tie(tie),
        .dt(dt), .k_pd(k_pd), .v_loss(v_loss), .tau1(tau1), .n_td(n_td), .s_fall(s_fall), .tau2(tau2), .n_tm(n_tm), .v_tie(v_tie),
        .c_off(c_off), .h(h), .g(g), .q_flip(q_flip), .n_t0_rise(n_t0_rise), .n_t0_fall(n_t0_fall),
        .noise_rms(noise_rms), .noise_clks(noise_clks), .noise_seed(noise_seed),
        .dout(dout), .env(env), .mean(mean));

    bit     chips [0:MAX_CHIPS-1];
    bit     wrong [0:MAX_CHIPS-1];
    integer n_chips;

    function real level(input int k);
        if (k < 0 || k >= n_chips) return 1.0;
        return chips[k] ? 1.0 : 1.0 - depth;
    endfunction

    // carrier factor at clock n: chip levels joined by ramps centred on the boundaries
    int n_start, n_chip, n_rh;
    function real factor(input int n);
        int k, x;
        if (n < n_start - n_rh) return 1.0;
        k = (n - n_start + n_chip) / n_chip - 1;
        x = n - n_start - k * n_chip;
        if (x < n_rh)
            return level(k - 1) + (level(k) - level(k - 1)) * (x + n_rh) / (2.0 * n_rh);
        if (x > n_chip - n_rh)
            return level(k) + (level(k + 1) - level(k)) * (x - n_chip + n_rh) / (2.0 * n_rh);
        return level(k);
    endfunction

    real half_ns;
    task tick;
        #(half_ns) clk = 1'b1;
        #(half_ns) clk = 1'b0;
    endtask

    function automatic real plus_real(input string name, input real fallback, input bit need);
        real v;
        if ($value$plusargs({name, "=%f"}, v)) return v;
        if (need) begin
            $display("model_tb: +%s missing", name);
            $fatal(1);
        end
        return fallback;
    endfunction

    function automatic integer plus_int(input string name, input integer fallback, input bit need);
        return $rtoi(plus_real(name, fallback, need));
    endfunction

    // ---- link and bit-error records
    task run_record(input bit prbs);
        logic [14:0] lfsr;
        int     n, k, off, n_win, n_rel, n_probe, kd, bits_done, bit_errors, chip_errors;
        bit     pending, b, stop;
        real    d, d_rise, d_fall, lv_prev, lv, lv_next, ramp;
        bit     pat [0:15];

        pat = '{1,0,0,1, 1,0,1,1, 0,0,0,1, 0,1,1,0};
        // preamble 1111, then the bits; bit 1 = chips H L, bit 0 = chips L H
        n_chips = N_PRE + 2 * bits;
        if (n_chips > MAX_CHIPS) begin
            $display("model_tb: %0d bits exceed the record's %0d chips", bits, MAX_CHIPS);
            $fatal(1);
        end
        lfsr = (seed % 32767) + 1;
        for (k = 0; k < N_PRE; k++) chips[k] = (k % 2 == 0);
        for (k = 0; k < bits; k++) begin
            if (prbs) begin
                b    = lfsr[14] ^ lfsr[13];
                lfsr = {lfsr[13:0], b};
            end else begin
                b = pat[k % 16];
            end
            chips[N_PRE + 2 * k]     = b;
            chips[N_PRE + 2 * k + 1] = ~b;
        end
        for (k = 0; k < n_chips; k++) wrong[k] = 1'b0;

        n_start = $rtoi(T_START / dt + 0.5);
        n_chip  = $rtoi(T_CHIP / dt + 0.5);
        n_win   = $rtoi(T_WIN / dt + 0.5);
        n_rh    = $rtoi(T_RAMP / 2.0 / dt + 0.5);
        n_rel   = $rtoi(T_REL / dt + 0.5);
        n_probe = (probe_t > 0.0) ? $rtoi(probe_t / dt + 0.5) : -1;
        ramp    = 2.0 * n_rh;
        d_rise  = 0.0;
        d_fall  = 0.0;
        pending = 1'b0;
        stop    = 1'b0;
        kd      = 0;
        bits_done  = 0;
        bit_errors = 0;

        tie   = 1'b1;
        a_pk  = vpk;
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        // before the first boundary: unmodulated, tied until calibration is done
        for (n = 1; n < n_start; n++) begin
            a_pk = vpk * factor(n);
            tie  = (n < n_rel);
            tick();
            if (n == n_probe)
                $display("probe_env_v = %.9f\nprobe_mean_v = %.9f\nprobe_dout = %0d", env, mean, dout);
        end
        tie = 1'b0;
        // chip by chip; the clock at off = 0 is the chip's boundary, which closes chip k - 1
        for (k = 0; k <= n_chips && !stop; k++) begin
            lv_prev = level(k - 1);
            lv      = level(k);
            lv_next = level(k + 1);
            for (off = 0; off < n_chip; off++) begin
                n = n_start + k * n_chip + off;
                if (off < n_rh)
                    a_pk = vpk * (lv_prev + (lv - lv_prev) * (off + n_rh) / ramp);
                else if (off > n_chip - n_rh)
                    a_pk = vpk * (lv + (lv_next - lv) * (off - n_chip + n_rh) / ramp);
                else
                    a_pk = vpk * lv;
                tick();
                if (n == n_probe)
                    $display("probe_env_v = %.9f\nprobe_mean_v = %.9f\nprobe_dout = %0d", env, mean, dout);
                if (fd != 0 && off % 5 == 0)
                    $fdisplay(fd, "%.9g %.6f %.6f %.6f %0d", n * dt, a_pk, env, mean, dout);
                if (off == 0 && k > N_PRE) begin
                    // the end point of chip k - 1's window; a bit closes with its second chip
                    if (dout !== chips[k - 1]) wrong[k - 1] = 1'b1;
                    if ((k - N_PRE) % 2 == 0) begin
                        bits_done++;
                        bit_errors += (wrong[k - 1] | wrong[k - 2]);
                        if (max_errors > 0 && bit_errors >= max_errors) stop = 1'b1;
                    end
                end
                if (k == n_chips || stop) break;
                if (k >= N_PRE && off >= n_win && dout !== chips[k]) wrong[k] = 1'b1;
                // delay from each scored boundary with a level change to dout's change
                if (off == 0 && k >= N_PRE && chips[k] != chips[k - 1]) begin
                    if (pending) begin
                        if (chips[kd]) d_rise = T_CHIP; else d_fall = T_CHIP;
                    end
                    pending = 1'b1;
                    kd      = k;
                end
                if (pending && dout === chips[kd]) begin
                    d = off * dt + (k - kd) * T_CHIP;
                    if (chips[kd]) d_rise = (d > d_rise) ? d : d_rise;
                    else           d_fall = (d > d_fall) ? d : d_fall;
                    pending = 1'b0;
                end
            end
        end
        if (pending && !stop) begin
            if (chips[kd]) d_rise = T_CHIP; else d_fall = T_CHIP;
        end

        chip_errors = 0;
        for (k = N_PRE; k < N_PRE + 2 * bits_done; k++) chip_errors += wrong[k];
        if (!prbs)
            for (k = N_PRE; k < N_PRE + 2 * bits_done; k++)
                if (wrong[k]) $display("wrong_chip = %0d", k - N_PRE);
        $display("bits = %0d\nbit_errors = %0d\nchips = %0d\nchip_errors = %0d", bits_done,
                 bit_errors, 2 * bits_done, chip_errors);
        $display("delay_rise_us = %.4f\ndelay_fall_us = %.4f", d_rise * 1e6, d_fall * 1e6);
    endtask

    // ---- steps through the lpf: k_pd = 1, v_loss = 0 make env follow a_pk = pk
    task run_steps;
        longint n, n_end;
        real    t, tk, pre, tgt, lvl, d [0:5], t_step [0:5];
        integer k, want [0:5];
        bit     seen [0:5];
        real    lo, hi;

        lo = c_off - h / 2.0;
        hi = c_off + h / 2.0;
        for (k = 0; k < 6; k++) begin
            t_step[k] = S_T0 + S_EVERY * k + S_STEP + S_EDGE / 2.0;
            want[k]   = (k % 2 == 0);
            seen[k]   = 1'b0;
            d[k]      = -1.0;
        end
        n_end = $rtoi((S_T0 + 6 * S_EVERY) / dt + 0.5);
        tie   = 1'b1;
        a_pk  = cm;
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        for (n = 1; n <= n_end; n++) begin
            t   = n * dt;
            k   = (t < S_T0) ? -1 : $floor((t - S_T0) / S_EVERY);
            lvl = cm;
            tie = 1'b1;
            if (k >= 0 && k < 6) begin
                tk  = S_T0 + S_EVERY * k;
                pre = (k % 2 == 0) ? lo - S_BACK : hi + S_BACK;
                tgt = (k % 2 == 0) ? hi + od[k / 2] : lo - od[k / 2];
                tie = (t < tk + S_UNTIE);
                if (t >= tk + S_STEP + S_EDGE) lvl = cm + tgt;
                else if (t >= tk + S_STEP) lvl = cm + pre + (tgt - pre) * (t - tk - S_STEP) / S_EDGE;
                else if (t >= tk + S_PRE + S_EDGE) lvl = cm + pre;
                else if (t >= tk + S_PRE) lvl = cm + pre * (t - tk - S_PRE) / S_EDGE;
            end
            a_pk = lvl;
            tick();
            if (fd != 0 && n % 5 == 0)
                $fdisplay(fd, "%.9g %.6f %.6f %.6f %0d", t, a_pk, env, mean, dout);
            if (k >= 0 && k < 6 && !seen[k] && t > t_step[k] && dout === want[k]) begin
                seen[k] = 1'b1;
                d[k]    = t - t_step[k];
            end
        end
        for (k = 0; k < 6; k++)
            $display("delay_%0dmv_%s_us = %.4f", $rtoi(od[k / 2] * 1e3 + 0.5),
                     (k % 2 == 0) ? "rise" : "fall", (d[k] < 0.0) ? -1.0 : d[k] * 1e6);
    endtask

    initial begin
        clk = 1'b0;
        rst_n = 1'b1;
        if (!$value$plusargs("mode=%s", mode)) mode = "link";
        fd = 0;
        if ($value$plusargs("trace=%s", trace)) fd = $fopen(trace, "w");
        dt         = plus_real("dt", 10.0e-9, 0);
        k_pd       = plus_real("k_pd", 0.0, 1);
        v_loss     = plus_real("v_loss", 0.0, 1);
        tau1       = plus_real("tau1", 0.0, 1);
        t_d        = plus_real("t_d", 0.0, 1);
        s_fall     = plus_real("s_fall", 0.0, 1);
        tau2       = plus_real("tau2", 0.0, 1);
        t_m        = plus_real("t_m", 0.0, 1);
        v_tie      = plus_real("v_tie", 0.0, 1);
        c_off      = plus_real("c_off", 0.0, 1);
        h          = plus_real("h", 0.0, 1);
        g          = plus_real("g", 0.0, 1);
        q_flip     = plus_real("q_flip", 1.0, 0);
        t0_rise    = plus_real("t0_rise", 0.0, 1);
        t0_fall    = plus_real("t0_fall", 0.0, 1);
        noise_rms  = plus_real("noise", 0.0, 0);
        noise_clks = $rtoi(plus_real("noise_step", 100.0e-9, 0) / dt + 0.5);
        noise_seed = plus_int("noise_seed", 1, 0);
        seed       = plus_int("seed", 1, 0);
        probe_t    = plus_real("probe", -1.0, 0);
        n_t0_rise  = $rtoi(t0_rise / dt + 0.5);
        n_t0_fall  = $rtoi(t0_fall / dt + 0.5);
        n_tm       = $rtoi(t_m / dt + 0.5);
        n_td       = $rtoi(t_d / dt + 0.5);
        half_ns    = dt * 0.5e9;
        if (tau1 <= 0.0 || tau2 <= 0.0 || s_fall <= 0.0 || g <= 0.0 || q_flip <= 0.0 || h < 0.0
            || t0_rise < 0.0 || t0_fall < 0.0 || n_t0_rise >= 1024 || n_t0_fall >= 1024
            || t_m < 0.0 || n_tm >= 1024 || t_d < 0.0 || n_td >= 1024 || noise_clks < 1 || dt <= 0.0) begin
            $display("model_tb: a parameter is out of range");
            $fatal(1);
        end
        if (mode == "step") begin
            cm    = plus_real("cm", 0.45, 0);
            od[0] = plus_real("od1", 3.0e-3, 0);
            od[1] = plus_real("od2", 5.0e-3, 0);
            od[2] = plus_real("od3", 8.0e-3, 0);
            run_steps();
        end else if (mode == "link" || mode == "ber") begin
            vpk   = plus_real("vpk", 0.0, 1);
            depth = plus_real("depth", 0.0, 1);
            bits  = plus_int("bits", 16, 0);
            max_errors = plus_int("max_errors", 0, 0);
            run_record(mode == "ber");
        end else begin
            $display("model_tb: unknown +mode=%s", mode);
            $fatal(1);
        end
        $finish;
    end

endmodule
