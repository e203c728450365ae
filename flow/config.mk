# ============================================================================
# config.mk : stock OpenROAD flow set-up of the burst logic
# ============================================================================
FANBURST_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FANBURST_ROOT := $(abspath $(FANBURST_FLOW)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = fanburst_logic
export DESIGN_NICKNAME    = fanburst_logic
export PLATFORM           = ihp-sg13g2

# slang takes every file at once, so the package needs no special place
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(FANBURST_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FANBURST_FLOW)/fanburst_logic.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cells' grid, so they are made afresh
export MAKE_TRACKS        = $(FANBURST_FLOW)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
# An empty FASTROUTE_TCL keeps the platform's script out, so the flow sets
# the layer adjustment and routing layers from the variables below
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Incremental global routing after the timing repair reported congestion at
# 14% usage with no overflow in the first pass, a known fault of its resource
# update, so repair stops at the clock tree stage
export SKIP_INCREMENTAL_REPAIR  = 1

export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
export NUM_CORES          = 2
