FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = norvane_top
export DESIGN_NICKNAME = norvane
export SDC_FILE        = $(FLOW_SOURCE)/norvane_top.sdc
export NORVANE_SDC     = $(FLOW_SOURCE)/norvane_top.sdc
include $(FLOW_SOURCE)/common.mk

# HIERARCHY
# Each lane is hardened once by flow/lane/config.mk (4,790 cells) and placed
# sixteen times as a macro, which the slang frontend keeps as a black box
# because its Liberty view is loaded. The register block is kept as one
# module, so ABC does not stop at the edges of its small modules.
LANE_RESULTS = $(WORK_HOME)/results/asap7/norvane_lane/base
export ADDITIONAL_LEFS = $(LANE_RESULTS)/lane.lef
export ADDITIONAL_LIBS = $(LANE_RESULTS)/lane_slow.lib
export ADDITIONAL_GDS  = $(LANE_RESULTS)/6_final.gds

export SYNTH_KEEP_MODULES = apb_registers$$norvane_top.registers

# CORNERS
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) $(LANE_RESULTS)/lane_slow.lib
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES) $(LANE_RESULTS)/lane_fast.lib

# FLOORPLAN
# The lanes (27.7 by 53.4 um) sit in two rows of eight placed by
# flow/macros.tcl, with their die ports on the nearer edge and the register
# block in the rows between them (flow/pins.tcl). A die of 238 by 143 um,
# with 20 um between the rows, needed 16 extra rounds of global route and
# left 9,959 violations after detailed route's first pass
# (flow-floorplan.md). The top's grid joins the lanes' M5 grid from M6
# (BLOCKS_grid_strategy.tcl).
export DIE_AREA            = 0 0 256 178
export CORE_AREA           = 2 2 254 176
export MACRO_PLACEMENT_TCL = $(FLOW_SOURCE)/macros.tcl
export IO_CONSTRAINTS      = $(FLOW_SOURCE)/pins.tcl
export MACRO_PLACE_HALO    = 2 2
export PDN_TCL             = $(PLATFORM_DIR)/openRoad/pdn/BLOCKS_grid_strategy.tcl
export PLACE_DENSITY       = 0.60

# PLACEMENT
# Global placement's routability mode ran over 20 rounds of cell inflation on
# this top without settling, while global route on a placement made without
# it needed four extra rounds and ended with no overflow (flow-floorplan.md).
export GPL_ROUTABILITY_DRIVEN = 0
