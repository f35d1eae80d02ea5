# Controller flow

export DESIGN_NAME = lw_ctrl
export PLATFORM    = sky130hd

LW_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LW_RTL_DIR  ?= $(abspath $(LW_FLOW_DIR)/../rtl)

# Sources
# Every module in rtl/ is read except the d_cosim wrapper, which is not synthesisable. The bench
# sets LW_RTL_DIR to a copy of rtl/ taken when it starts.
export VERILOG_FILES      = $(sort $(filter-out %/lw_cosim.sv,$(wildcard $(LW_RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LW_FLOW_DIR)/constraint.sdc

# Map adders in ABC
# The platform's full-adder map gives a ripple carry of about 0.75 ns a bit at the slow corner,
# which no subtraction of more than a few bits affords in one 4 ns cycle.
export ADDER_MAP_FILE :=

# Corners
LW_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LW_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LW_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# Timing repair
# The SDC is read again once the tree is built, when SDC_FILE is gone, so its path goes under a
# name of its own.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LW_FLOW_DIR)/post_cts.tcl
export LW_SDC_FILE            = $(SDC_FILE)
