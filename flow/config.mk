FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

# DESIGN
export DESIGN_NAME = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM = ihp-sg13g2

export VERILOG_FILES ?= $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/calibration.sdc

# Area-oriented mapping leaves 44 ns of setup slack at 10 MHz, and the smaller netlist takes the
# detailed router a third less time.
export ABC_AREA = 1

# The SDC is sourced again once the clock tree is built, and ORFS unsets SDC_FILE by then.
export CALIBRATION_SDC = $(SDC_FILE)

# CORNERS
# The stock flow repairs one corner unless both are loaded in every step.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Two free sites beside every cell halve the detailed router's time, because nearly all of its
# violations are Metal2 conflicts at the cells' pins.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree's leaves, and the root needs its own buffer spacing.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the tree's mean arrival, so timing is repaired once the tree exists and the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out, because they carry Metal1 inside the cell that the router never saw.
# The fillers carry only the supply rails and go in after routing, which leaves room for antenna diodes.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
