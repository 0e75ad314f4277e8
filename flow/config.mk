FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export PLATFORM = ihp-sg13g2
export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.75

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock nets too. At 24 MHz the
# smallest buffer drives a cluster of eight, and the buf_4 and buf_8 that CTS
# picks by itself drew most of the clock tree's power.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl

# REPAIR
export HOLD_SLACK_MARGIN = 0.1

# FILL
# Decap cells are left out, so every filler is free of transistors.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
