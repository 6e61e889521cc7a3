# Controller on sg13g2_stdcell

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ifc_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ifc_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/ifc_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# About 600 cells sit inside the 17.5 um power ring. At 40% the core keeps room for the
# clock tree, the hold buffers and the reset fanout tree without a second pass.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Finishing
# Decap cells are left out, because they broke DRC when placed after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Share the machine with the simulation benches
export NUM_CORES = 2
