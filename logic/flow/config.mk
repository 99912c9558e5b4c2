# ==============================================================================
#  config.mk   trim search through the stock flow on ihp-sg13g2
# ==============================================================================

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = trim_search
export DESIGN_NICKNAME    = trim_search
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_CONFIG_DIR)/../trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc

# ---- Corners: the flow repairs at both, not only the typical one
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ---- Floorplan and placement
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.6

# ---- Clock tree: Liberty's fanout limit of 8 holds for the tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- Routing
# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS        = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_CONFIG_DIR)/fastroute.tcl

# decap cells placed before detailed routing break its rules
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
