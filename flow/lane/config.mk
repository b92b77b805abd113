# One lane of the logic, hardened once and placed sixteen times by the top
# (flow/config.mk). benches/flow.tcl runs this configuration first.
LANE_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = lane
export DESIGN_NICKNAME = norvane_lane
export SDC_FILE        = $(LANE_SOURCE)/lane.sdc
export NORVANE_SDC     = $(LANE_SOURCE)/lane.sdc
include $(LANE_SOURCE)/../common.mk

# HIERARCHY
# The loop filter is kept apart, because ABC's result for it moved by 77 ps
# of slack with changes elsewhere in the lane (flow-synthesis-timing.md).
export SYNTH_KEEP_MODULES = loop_filter$$lane.core.loop

# REPAIR
# The lane's setup is repaired to 40 ps past zero. Its transmit FIFO's start
# placement closed with 31 ps at the slow corner when repaired to zero.
export SETUP_SLACK_MARGIN = 40

# CORNERS
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
# The block's grid ends on M5 with its pins there, so the top's M5 and M6
# straps reach it (BLOCKS_grid_strategy.tcl).
export PDN_TCL           = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export IO_CONSTRAINTS    = $(LANE_SOURCE)/pins.tcl
export CORE_UTILIZATION  = 50
# Twice as tall as wide, so that eight lanes make a short row, with the die
# pins along the bottom edge and the bus pins along the top
# (flow/lane/pins.tcl).
export CORE_ASPECT_RATIO = 2
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60
export MAX_ROUTING_LAYER = M5
