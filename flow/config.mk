FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM         = asap7
export DESIGN_NAME      = norvane_top
export DESIGN_NICKNAME  = norvane

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_SOURCE)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/norvane_top.sdc
# The platform reads the period from the SDC with a pattern that misses a
# variable, so ABC would get none.
export ABC_CLOCK_PERIOD_IN_PS = 1000

# The platform's adder map turns every adder into a ripple chain of full
# adders, which put the loop filter 3.6 ns over its 1 ns cycle at the slow
# corner. Without it Yosys keeps its parallel-prefix adders for ABC.
export ADDER_MAP_FILE :=

# HIERARCHY
# Each lane is hardened once by flow/lane/config.mk (4,790 cells) and placed
# sixteen times as a macro, which the slang frontend keeps as a black box
# because its Liberty view is loaded. The register block is kept as one
# module, so ABC does not stop at the edges of its small modules.
LANE_RESULTS = $(WORK_HOME)/results/asap7/norvane_lane/base
export ADDITIONAL_LEFS = $(LANE_RESULTS)/lane.lef
export ADDITIONAL_LIBS = $(LANE_RESULTS)/lane_slow.lib
export ADDITIONAL_GDS  = $(LANE_RESULTS)/6_final.gds

export SYNTH_HIERARCHICAL      = 1
export SYNTH_MINIMUM_KEEP_SIZE = 1000000000
export SYNTH_KEEP_MODULES      = apb_registers$$norvane_top.registers

# CORNERS
# The platform defaults to its fast corner, so synthesis is pointed at the slow one.
export CORNER         = WC
export CORNERS        = slow fast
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
export DIE_AREA            = 0 0 250 178
export CORE_AREA           = 2 2 248 176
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

# CLOCK TREE
# Timing repair after the tree runs in post_cts.tcl, once the port budgets
# have been moved to the tree's mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl
export NORVANE_SDC            = $(FLOW_SOURCE)/norvane_top.sdc

# REPAIR
# Hold is repaired to 10 ps past zero, to leave room for the difference
# between the flow's two-corner session and the bench's one-corner timing.
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 0
export SKIP_LAST_GASP     = 1

# RUN TIME
# With some 100,000 cells, each stage's metrics report took about four
# minutes and the floorplan's setup repair ran on unbuffered reset nets, so
# both are skipped. The bench times the final layout itself.
export SKIP_REPORT_METRICS = 1
export REMOVE_ABC_BUFFERS  = 1
