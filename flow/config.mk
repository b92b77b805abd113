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

# CORNERS
# The platform defaults to its fast corner, so synthesis is pointed at the slow one.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# REPAIR
# Hold is repaired to 10 ps past zero, to leave room for the difference
# between the flow's two-corner session and the bench's one-corner timing.
export HOLD_SLACK_MARGIN = 10
export SKIP_LAST_GASP    = 1

# The loop filter misses setup at the slow corner by more than a nanosecond,
# which no resizing closes. Setup repair after the clock tree, over all of
# its 2,300 failing endpoints or over the worst 5 %, had not finished after
# five minutes either way. Setup repair is therefore held off (a margin of
# -2 ns) until the RTL is pipelined; set the margin back to 0 then. Hold
# repair is not limited.
export SETUP_SLACK_MARGIN = -2000

# RUN TIME
# With some 100,000 cells, each stage's metrics report took about four
# minutes and the floorplan's setup repair ran on unbuffered reset nets, so
# both are skipped. The bench times the final layout itself.
export SKIP_REPORT_METRICS = 1
export REMOVE_ABC_BUFFERS  = 1
