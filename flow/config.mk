FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cal_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/cal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, with the platform's slow and fast lists
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# clock tree: the Liberty fanout limit of 8 holds on clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decaps carry Metal1 that the router does not see once they are placed after routing
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
