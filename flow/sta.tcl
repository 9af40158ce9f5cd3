# worst setup and hold slack of the routed cal_fsm, one line a corner
read_db $::env(FSM_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(FSM_RESULTS)/6_final.sdc
# one extraction for both corners
read_spef $::env(FSM_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
foreach corner {slow fast} {
  puts [format "slack %s setup %.4f hold %.4f" $corner \
    [worst_slack -max -corner $corner] [worst_slack -min -corner $corner]]
  report_checks -path_delay min_max -corner $corner -format end -group_path_count 3
}
