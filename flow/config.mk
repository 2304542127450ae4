FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/seq.sv
export SDC_FILE = $(FLOW_DIR)/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# The kit's Liberty limits every output to a fanout of 8, the tree's leaves and root included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Hold is repaired 0.1 ns past zero, because the final timing loads one corner at a time
# and the flow loads both.
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Decap cells break rule M1.b of the kit's deck, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN
export NUM_CORES = 2
export OR_SEED = 1
