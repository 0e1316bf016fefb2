# Trim search flow settings

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_search.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# Read the SystemVerilog RTL with slang, which is built into Yosys.
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries bracket the macro's 1.62 to
# 1.98 V and -20 to 85 C. The derate is in the SDC.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Keep the core loose, because about 30 registers and 100 gates route short and clean in it.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# Repair hold to 0.1 ns beyond zero, so that the routed wires' delay spread cannot take the fast
# corner's hold slack below zero.
export HOLD_SLACK_MARGIN = 0.1

# Give ABC the 1000 ns period in ps, because the flow would read the SDC's number as ps.
export ABC_CLOCK_PERIOD_IN_PS = 1000000
