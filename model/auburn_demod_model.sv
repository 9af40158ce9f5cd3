// auburn_demod_model: real-number model, one update a clock
`timescale 1ns / 1ps

module auburn_demod_model (
    input  logic   clk,
    input  logic   rst_n,
    input  real    a_pk,        // carrier peak A(t), V
    input  logic   tie,         // 1: mean tied to env
    // one corner's parameters (model bench)
    input  real    dt,          // s, clock period
    input  real    k_pd,        // envelope gain d(env)/d(A)
    input  real    v_loss,      // V, detector loss
    input  real    tau1,        // s, envelope pole
    input  integer n_td,        // t_d: envelope excess delay, clocks
    input  real    s_fall,      // V/s, sink-limited fall
    input  real    tau2,        // s, mean pole
    input  integer n_tm,        // t_m: mean path lag, clocks
    input  real    v_tie,       // V, tie release charge
    input  real    c_off,       // V, window centre
    input  real    h,           // V, window width
    input  real    g,           // 1/(V s), integrator gain
    input  real    q_flip,      // Q, flip level
    input  integer n_t0_rise,   // t0 of a rising dout, clocks
    input  integer n_t0_fall,   // t0 of a falling dout, clocks
    // added envelope noise
    input  real    noise_rms,   // V rms
    input  integer noise_clks,  // noise sample hold, clocks
    input  integer noise_seed,
    output logic   dout,
    output real    env,
    output real    mean
);

    localparam int T0_MAX = 1024;

    real    env_c;                  // envelope without noise
    real    a1, a2;                 // one clock of the tau1 and tau2 filters
    real    noise;
    real    target, d_env;
    real    vd, trip, od, q;
    logic   state;                  // comparator decision before t0
    logic   tie_q;                  // tie one clock ago
    logic   rise_tap, fall_tap;
    logic   line [0:T0_MAX-1];      // t0 delay line
    real    env_d [0:T0_MAX-1];     // env as the mean path sees it, n_tm clocks late
    real    tgt_d [0:T0_MAX-1];     // k_pd A - v_loss, n_td clocks late
    integer wr, n_noise, seed;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a1      = 1.0 - $exp(-dt / tau1);
            a2      = 1.0 - $exp(-dt / tau2);
            env_c   = k_pd * a_pk - v_loss;
            env     = env_c;
            mean    = env_c;
            noise   = 0.0;
            q       = 0.0;
            state   = 1'b0;
            tie_q   = tie;
            wr      = 0;
            n_noise = 0;
            seed    = noise_seed;
            for (int i = 0; i < T0_MAX; i++) begin
                line[i]  = 1'b0;
                env_d[i] = env_c;
                tgt_d[i] = env_c;
            end
            dout    <= 1'b0;
        end else begin
            // env' = (k_pd A(t - t_d) - v_loss - env) / tau1, fall no faster than s_fall
            tgt_d[wr] = k_pd * a_pk - v_loss;
            target    = tgt_d[(wr - n_td + T0_MAX) % T0_MAX];
            d_env  = (target - env_c) * a1;
            if (d_env < -s_fall * dt) d_env = -s_fall * dt;
            env_c  = env_c + d_env;

            // seeded Gaussian noise on env, held noise_clks clocks
            if (n_noise == 0) begin
                noise   = (noise_rms > 0.0) ? noise_rms * 1.0e-6 * $dist_normal(seed, 0, 1000000) : 0.0;
                n_noise = noise_clks;
            end
            n_noise = n_noise - 1;
            env     = env_c + noise;

            // mean' = (env(t - t_m) - mean) / tau2, or tied; the switch's charge as it opens
            env_d[wr] = env;
            mean  = tie ? env : mean + (env_d[(wr - n_tm + T0_MAX) % T0_MAX] - mean) * a2;
            if (tie_q && !tie) mean = mean - v_tie;
            tie_q = tie;

            // beyond the trip toward the other state: q' = g (overdrive), q >= 0
            vd   = env - mean;
            trip = state ? c_off - h / 2.0 : c_off + h / 2.0;
            od   = state ? trip - vd : vd - trip;
            q    = q + g * od * dt;
            if (q < 0.0) q = 0.0;
            if (q >= q_flip) begin
                state = ~state;
                q     = 0.0;
            end

            // dout follows after the t0 of its edge: the later tap decides the later edge
            line[wr] = state;
            rise_tap = line[(wr - n_t0_rise + T0_MAX) % T0_MAX];
            fall_tap = line[(wr - n_t0_fall + T0_MAX) % T0_MAX];
            dout    <= (n_t0_fall <= n_t0_rise) ? (rise_tap & fall_tap) : (rise_tap | fall_tap);
            wr       = (wr + 1) % T0_MAX;
        end
    end

endmodule
