# Design configuration of tatflash's logic for the stock OpenROAD-flow-scripts (sky130hd).
# Read by flow/run_flow.sh, which sets TF_ROOT (the project's root) and TF_TOP (tf_logic, or
# tf_convert alone).

export PLATFORM    = sky130hd
export DESIGN_NAME = $(TF_TOP)
export DESIGN_NICKNAME = $(TF_TOP)

ifeq ($(TF_TOP),tf_convert)
export VERILOG_FILES = $(TF_ROOT)/rtl/tf_convert.sv
else
export VERILOG_FILES = $(TF_ROOT)/rtl/tf_logic.sv $(TF_ROOT)/rtl/tf_cal.sv $(TF_ROOT)/rtl/tf_convert.sv
endif
export SDC_FILE = $(TF_ROOT)/flow/constraint.sdc

# SystemVerilog through Yosys's built-in read_slang.
export SYNTH_HDL_FRONTEND = slang

# Timing at the slow and fast corners in every step, so that the flow repairs setup at
# ss_n40C_1v60 and hold at ff_n40C_1v95 (a single corner would leave the other unrepaired).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repaired to 0.1 ns past zero: the final extraction moves hold paths by a few tens of ps.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A small block: 40 % utilisation leaves room for hold buffers and the pins.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
