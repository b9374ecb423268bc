# One corner of the routed block (sta flow/timing.tcl with LIBERTY, RESULTS and DELAY = max or min)
read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design test_logic
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay $::env(DELAY) -group_path_count 3 -fields {slew cap fanout} -digits 4
report_worst_slack -$::env(DELAY) -digits 4
