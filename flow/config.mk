FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = norvane_top
export DESIGN_NICKNAME = norvane
export SDC_FILE        = $(FLOW_SOURCE)/norvane_top.sdc
export NORVANE_SDC     = $(FLOW_SOURCE)/norvane_top.sdc
include $(FLOW_SOURCE)/common.mk

# HIERARCHY
# Each lane is hardened once by flow/lane/config.mk, with its registers, and
# placed sixteen times as a macro, which the slang frontend keeps as a black
# box because its Liberty view is loaded. The top keeps only the bus staging,
# the lane bus, the pipelined read and the READY and FAIL decoders.
LANE_RESULTS = $(WORK_HOME)/results/asap7/norvane_lane/base
export ADDITIONAL_LEFS = $(LANE_RESULTS)/lane.lef
export ADDITIONAL_LIBS = $(LANE_RESULTS)/lane_slow.lib
export ADDITIONAL_GDS  = $(LANE_RESULTS)/6_final.gds

# CORNERS
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) $(LANE_RESULTS)/lane_slow.lib
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES) $(LANE_RESULTS)/lane_fast.lib

# FLOORPLAN
# The lanes sit in two rows of eight placed by flow/macros.tcl, with their
# die ports on the nearer edge and the bus block in the rows between them
# (flow/pins.tcl). With the registers inside the lanes, 20 um between the
# rows serve the top (flow-small-top.md). The top's grid joins the lanes' M5
# grid from M6 (BLOCKS_grid_strategy.tcl).
export DIE_AREA            = 0 0 260 164
export CORE_AREA           = 2 2 258 162
export MACRO_PLACEMENT_TCL = $(FLOW_SOURCE)/macros.tcl
export IO_CONSTRAINTS      = $(FLOW_SOURCE)/pins.tcl
export MACRO_PLACE_HALO    = 2 2
# The lane buffers its own pins, and every die port but the bus, the core
# clock and the reset goes straight to a lane pin beside it, so the top adds
# no port buffers. repair_design still buffers the long nets of the bus.
export DONT_BUFFER_PORTS   = 1
export PDN_TCL             = $(PLATFORM_DIR)/openRoad/pdn/BLOCKS_grid_strategy.tcl
export PLACE_DENSITY       = 0.60

# PLACEMENT
# Global placement's routability mode ran over 20 rounds of cell inflation on
# this top without settling, while global route on a placement made without
# it needed four extra rounds and ended with no overflow (flow-floorplan.md).
export GPL_ROUTABILITY_DRIVEN = 0
