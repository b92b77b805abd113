###############################################################################
# Created by write_sdc
###############################################################################
current_design norvane_top
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_core -period 1000.0000 [get_ports {clk_core}]
set_clock_uncertainty -setup 20.0000 clk_core
set_clock_uncertainty -hold 10.0000 clk_core
set_max_delay -ignore_clock_latency\
    -from [get_clocks {rx_clk_0}]\
    -to [get_clocks {clk_core}] 500.0000
set_false_path -hold\
    -from [get_ports {reset_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -cell_delay -late\
    1.2000 [get_cells {lanes[0].one.trims[0]$_DFF_PN0_}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 2.0000 [get_ports {cal[0]}]
