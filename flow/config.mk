# rs_seq on sky130hd through the stock ORFS flow

PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = rs_seq
export DESIGN_NICKNAME = rs_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT)/rtl/rs_seq.sv
export SDC_FILE      = $(PROJECT)/flow/rs_seq.sdc

# The flow repairs only the corners it is given, so it gets the slow and the fast one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5

# The tree behind the clock gate switches only while the channel is awake but leaks in
# power-down too, so small buffers drive its 32 flops.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
