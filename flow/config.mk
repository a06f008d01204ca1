# auris_ctrl on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = auris_ctrl
export PLATFORM = ihp-sg13g2

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/auris_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners repaired together
# Repair to 0.1 ns of slack, so that sign-off, which times one corner at a time, keeps a margin.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree
# The Liberty fanout limit of 8 holds on clock nets too, so the leaf clusters stay at 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
