.subckt cal_fsm_io clk rst_n en cmp tie hyst_en trim0 trim1 trim2 trim3 trim4 trim5 done vddl vss

* ---- inputs: analog -> digital at vddl/2
* one threshold: a slow edge never hands Icarus an x, which would count as a clock edge
a_in [%vd(cmp vss) %vd(en vss) %vd(rst_n vss) %vd(clk vss)]
+    [d_cmp d_en d_rst_n d_clk] cal_fsm_adc
.model cal_fsm_adc adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=50p fall_delay=50p

* ---- the FSM, 0.3 ns clock-to-output: ins = {cmp, en, rst_n, clk}, outs = {done, trim[5:0], hyst_en, tie} (big-endian)
a_fsm [d_cmp d_en d_rst_n d_clk]
+     [d_done d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_hyst_en d_tie] cal_fsm_cosim
.model cal_fsm_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_fsm.vvp"] delay=0.3n

* ---- outputs: digital -> vddl levels, each into one buf_1 input
* 0.3 ns edges, a flop's slew into one buf_1 (the XSPICE default is 1 ns)
a_out [d_tie d_hyst_en d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_done]
+     [%vd(q_tie vss) %vd(q_hyst_en vss) %vd(q_trim0 vss) %vd(q_trim1 vss) %vd(q_trim2 vss)
+      %vd(q_trim3 vss) %vd(q_trim4 vss) %vd(q_trim5 vss) %vd(q_done vss)] cal_fsm_dac
.model cal_fsm_dac dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=0.3n t_fall=0.3n

* ---- real drivers: the kit's buf_1 on vddl (its transistor netlist)
xb_tie     tie     q_tie     vddl vss sg13g2_buf_1
xb_hyst_en hyst_en q_hyst_en vddl vss sg13g2_buf_1
xb_trim0   trim0   q_trim0   vddl vss sg13g2_buf_1
xb_trim1   trim1   q_trim1   vddl vss sg13g2_buf_1
xb_trim2   trim2   q_trim2   vddl vss sg13g2_buf_1
xb_trim3   trim3   q_trim3   vddl vss sg13g2_buf_1
xb_trim4   trim4   q_trim4   vddl vss sg13g2_buf_1
xb_trim5   trim5   q_trim5   vddl vss sg13g2_buf_1
xb_done    done    q_done    vddl vss sg13g2_buf_1

.ends cal_fsm_io
