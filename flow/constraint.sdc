# cal_fsm: 1 MHz calibration clock, 5% derate early and late
current_design cal_fsm

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs driven like a kit buffer
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# en and rst_n: from the tag's logic, same clock
set_input_delay -clock clk -max [expr 0.5 * $period] [get_ports {en rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {en rst_n}]

# cmp: asynchronous, into a two-flop synchroniser
# pin to first flop bounded at 10 ns; no hold
set_input_delay -clock clk 0.0 [get_ports cmp]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]

# outputs: buffer inputs on the analog side and the tag's logic
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr 0.5 * $period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
