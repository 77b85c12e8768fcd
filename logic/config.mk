# alp_ctrl through the stock flow on ihp-sg13g2
LOGIC_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = alp_ctrl
export DESIGN_NICKNAME = alp_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_DIR)/../rtl/alp_ctrl.sv
export SDC_FILE = $(LOGIC_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 12
export PLACE_DENSITY = 0.6

# both Liberty corners repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid
export MAKE_TRACKS = $(LOGIC_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_DIR)/fastroute.tcl

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
