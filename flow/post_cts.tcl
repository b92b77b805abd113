# The core ports count from the mean arrival of clk_core, which exists only
# once the tree is built, so the SDC is read again before timing repair.
# SDC_FILE is unset in this step, so its path comes in NORVANE_SDC.
set ::clock_tree_built 1
source $::env(NORVANE_SDC)

repair_timing_helper
detailed_placement
