current_design sa_cal

# 40 MHz, inputs from the macro pins and the processor arrive a fifth of a cycle after the edge
set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_input_delay [expr {$period * 0.2}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]

# A trim code set at one edge is judged by the SAE of the next cycle, which comes 1.16 ns after that edge at
# the earliest (ff_hot). The amplifier's drains need about 1 ns after the lines move, so the lines must settle
# that long before the next edge, and the 1.16 ns is kept as margin.
set trim_settle 1.0
set_output_delay $trim_settle -clock clk [get_ports {trim[*]}]
set_output_delay [expr {$period * 0.2}] -clock clk [delete_from_list [all_outputs] [get_ports {trim[*]}]]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
