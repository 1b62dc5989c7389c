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

# Clock-to-output of every output port that the rising edge launches, from CLK at the block's pin, and the setup
# slack of the trim lines alone, which the falling edge launches. An empty path list must fail, so each figure is
# taken from what was found.
proc port_paths {ports delay} {
    set path_ends [find_timing_paths -to $ports -path_delay $delay -group_path_count 1000 -endpoint_path_count 1]
    if {[llength $path_ends] != [llength $ports]} {
        error "[llength $path_ends] timed paths to [llength $ports] ports"
    }
    return $path_ends
}

set trim_slack {}
foreach path_end [port_paths [get_ports {trim[*]}] max] {
    lappend trim_slack [get_property $path_end slack]
}
puts "trim_slack_ns = [tcl::mathfunc::min {*}$trim_slack]"

foreach delay {max min} {
    set arrivals {}
    foreach path_end [port_paths [delete_from_list [all_outputs] [get_ports {trim[*]}]] $delay] {
        lappend arrivals [get_property [lindex [get_property $path_end points] end] arrival]
    }
    set pick [expr {$delay eq "max" ? "max" : "min"}]
    puts "clock_to_output_${delay}_ns = [tcl::mathfunc::$pick {*}$arrivals]"
}

# worst paths for the reader, kept out of the figures
set fields {slew cap fanout input_pins}
report_checks -path_delay max -format full_clock_expanded -fields $fields -digits 3 > $env(PATHS)
report_checks -path_delay min -format full_clock_expanded -fields $fields -digits 3 >> $env(PATHS)
