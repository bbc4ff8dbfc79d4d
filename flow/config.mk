# controllers on ihp-sg13g2

FENCEPHASE_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# run_flow.sh names the controller
FENCEPHASE_DESIGN ?= fencephase_ctrl
export DESIGN_NAME     = $(FENCEPHASE_DESIGN)
export DESIGN_NICKNAME = $(FENCEPHASE_DESIGN)
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FENCEPHASE_FLOW)/../rtl/$(FENCEPHASE_DESIGN).sv
export SDC_FILE      = $(FENCEPHASE_FLOW)/controller.sdc

# Die and core
# The power ring needs a core of at least 100 um, placed 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# Corners
# Repair against both Liberty corners, not the typical one alone, and keep some hold margin.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks and routing
# The platform's tracks miss the cell grid, so set our own pitches and a lighter layer adjustment.
export MAKE_TRACKS   = $(FENCEPHASE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(FENCEPHASE_FLOW)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
