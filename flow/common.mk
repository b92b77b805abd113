# Settings shared by the lane (flow/lane/config.mk) and the top
# (flow/config.mk). Each sets DESIGN_NAME, SDC_FILE and NORVANE_SDC before
# it includes this file.
COMMON_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM = asap7

export VERILOG_FILES      = $(sort $(wildcard $(COMMON_SOURCE)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
# The platform reads the period from the SDC with a pattern that misses a
# variable, so ABC would get none.
export ABC_CLOCK_PERIOD_IN_PS = 1000

# The platform's adder map turns every adder into a ripple chain of full
# adders, which put the loop filter 3.6 ns over its 1 ns cycle at the slow
# corner. Without it Yosys keeps its parallel-prefix adders for ABC.
export ADDER_MAP_FILE :=

# Only the modules each configuration names in SYNTH_KEEP_MODULES are kept,
# so ABC does not stop at the edges of the small ones.
export SYNTH_HIERARCHICAL      = 1
export SYNTH_MINIMUM_KEEP_SIZE = 1000000000

# CORNERS
# The platform defaults to its fast corner, so synthesis is pointed at the slow one.
export CORNER  = WC
export CORNERS = slow fast

# CLOCK TREE
# Timing repair after the tree runs in post_cts.tcl, once the port budgets
# have been moved to the tree's mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(COMMON_SOURCE)/post_cts.tcl

# REPAIR
# Hold is repaired to 10 ps past zero, to leave room for the difference
# between the flow's two-corner session and the bench's one-corner timing.
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 0
export SKIP_LAST_GASP     = 1

# RUN TIME
# With some 100,000 cells flat, each stage's metrics report took about four
# minutes and the floorplan's setup repair ran on unbuffered reset nets, so
# both are skipped. The bench times the final layout itself.
export SKIP_REPORT_METRICS = 1
export REMOVE_ABC_BUFFERS  = 1
