current_design sa_cal

# 40 MHz, inputs from the macro pins and the processor arrive a fifth of a cycle after the edge
set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_input_delay [expr {$period * 0.2}] -clock clk [delete_from_list [all_inputs] [get_ports {clk q[*]}]]
# The falling edge takes the output latches' decision of a dummy read, which is there once the read's access time
# has passed: at most 8 ns after the rising edge by the specification's read access limit.
set_input_delay 8.0 -clock clk [get_ports {q[*]}]

# A trim code set at a falling edge is judged by the SAE of the next cycle, which comes 1.16 ns after the next
# rising edge at the earliest (ff_hot). The amplifier's drains need about 1 ns after the lines move, so the lines
# must settle that long before the rising edge, and the 1.16 ns is kept as margin.
set trim_settle 1.0
set_output_delay $trim_settle -clock clk [get_ports {trim[*]}]
set_output_delay [expr {$period * 0.2}] -clock clk [delete_from_list [all_outputs] [get_ports {trim[*]}]]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
