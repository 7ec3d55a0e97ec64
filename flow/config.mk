# ----------------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings for the trim search
# ----------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME        = pc_search
export DESIGN_NICKNAME    = pc_search
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/pc_search.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# Timing repair sees both extremes at once, and synthesis maps to the typical view.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN  = 0.2

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ---------------------------------------------------------------- clock tree
# The Liberty fanout limit of 8 binds the tree as well as the data nets.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------- routing
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# The decap cells are left out of the fill, which is placed before detailed routing.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------- run
export NUM_CORES          = 2
export OR_SEED            = 7
