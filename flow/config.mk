# sequencer through the stock ORFS flow on ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# floorplan
# The core keeps 20 um all round for the platform's power ring, and is wide
# enough that one TopMetal stripe of the 75.6 um pitch falls inside it.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cells' grid, so we lay our own on Metal1 to
# Metal5 and ease global routing to match.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fillers only, no decap cells in the fill after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
