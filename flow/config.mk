export DESIGN_NAME = sa_cal
export DESIGN_NICKNAME = sa_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sa_cal.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# both library corners, with margin for the 5% derate
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# At 0.1 ns the routed block kept only 0.077 ns of hold slack under the 5% derate (trim[7] back to itself at ff).
export HOLD_SLACK_MARGIN = 0.3
export SETUP_SLACK_MARGIN = 0.2

# The port buffers default to clkdlybuf4s50_1 here, a delay cell that put the outputs 3.3 to 5.2 ns after CLK at
# the slow corner. The control block takes CAL, RESTORE and ROW within the cycle, so the ports get plain buffers.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
