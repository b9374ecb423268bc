# test_logic through the stock flow on ihp-sg13g2
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = test_logic
export DESIGN_NICKNAME = test_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/test_logic.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report at both corners
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Keep the pins to the top and bottom edges. On the sides they cross the via stacks between the
# rails and the ring, and the detailed router needed 16 more iterations to clear one spacing error.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
