# Worst setup and hold slack of the routed controller at one library corner, with a 5% derate.
set results $env(WORK_HOME)/results/sky130hd/sa_cal/base

read_db $results/6_final.odb
read_liberty $env(LIBERTY)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst_slack_cmd answers in seconds
puts "setup_slack_ns = [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_slack_ns = [expr {[sta::worst_slack_cmd min] * 1e9}]"

# worst paths for the reader, kept out of the figures
set fields {slew cap fanout input_pins}
report_checks -path_delay max -format full_clock_expanded -fields $fields -digits 3 > $env(PATHS)
report_checks -path_delay min -format full_clock_expanded -fields $fields -digits 3 >> $env(PATHS)
