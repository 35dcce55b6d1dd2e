# islquad_ctrl on IHP SG13G2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)

export DESIGN_NAME = islquad_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/islquad_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair both corners, with some hold margin at the fast one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty limits fanout to 8, the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' own grid, and a global routing layer adjustment of 0.3
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Plain fill cells, since the kit's decap cells can break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
