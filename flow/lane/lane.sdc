# One lane's budgets, for hardening it as a block. Times in ps and loads in
# fF. The clocks, uncertainty and derate are those of flow/norvane_top.sdc;
# the top times every path across the lane's edge again with the lane's
# timing model in place.
current_design lane

set core_period 1000
set serial_period 500

# Serialiser input window: tx_word may change from this early to this late
# after the rising edge of its own lane's clk_tx port.
set tx_word_earliest_ps 20
set tx_word_latest_ps 400

# CLOCKS
create_clock -name clk_core -period $core_period [get_ports clk_core]
create_clock -name clk_tx -period $serial_period [get_ports clk_tx]
create_clock -name rx_clk -period $serial_period [get_ports rx_clk]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# OCV DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LOADS AND DRIVERS
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# CLOCK-DOMAIN CROSSINGS (see flow/norvane_top.sdc)
# The three clocks have no designed phase to one another. Every path between
# the core clock and a lane clock, in both directions, is bounded by one
# serial period and has no hold check.
foreach lane_clock {rx_clk clk_tx} {
    set_max_delay $serial_period -ignore_clock_latency -from [get_clocks $lane_clock] -to [get_clocks clk_core]
    set_max_delay $serial_period -ignore_clock_latency -from [get_clocks clk_core] -to [get_clocks $lane_clock]
    set_false_path -hold -from [get_clocks $lane_clock] -to [get_clocks clk_core]
    set_false_path -hold -from [get_clocks clk_core] -to [get_clocks $lane_clock]
}

# The raw reset is asserted asynchronously and released through the lane's
# own receive and transmit synchronisers. The top's wire from its reset_n
# port to the farthest lane takes up to 400 ps of the bound, so the lane must
# reach its synchronisers in the rest.
set_max_delay $serial_period -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]
set_input_delay 400 [get_ports reset_n]

# INPUTS
# The deserialiser's words, as in the top's constraints.
set_input_delay -clock rx_clk -max 60 [get_ports {rx_word[*]}]
set_input_delay -clock rx_clk -min 13 [get_ports {rx_word[*]}]

# Ports on core-clocked registers count from the mean arrival of clk_core at
# the lane's registers once the tree is built, as in the top's constraints.
# Core data and the far request come from the die (40 % of the cycle left,
# as at the top). The register bus, the enable and the released core reset
# come from the top's flops across the die, which take up to 300 ps of the
# cycle.
source /opt/signoff/sdc.tcl
set core_clock [at_mean_arrival clk_core]

set die_inputs [get_ports {tx_data[*] far_request[*]}]
set_input_delay {*}$core_clock -max 400 $die_inputs
# The top's clock tree puts a lane's registers up to 30 ps later than the
# die's mean arrival, so the lane's own hold repair takes that on its die
# inputs.
set_input_delay {*}$core_clock -min -30 $die_inputs

set register_inputs [get_ports {enable reg_select reg_write reg_offset[*] reg_wdata[*] reset_n_core}]
set_input_delay {*}$core_clock -max 300 $register_inputs
set_input_delay {*}$core_clock -min 0 $register_inputs

# OUTPUTS
# tx_word against the lane's own clk_tx port, as at the top, less 40 ps for
# the top's wire and port buffer behind the lane's pin. Without that share the
# lane left a weak inverter and output buffer on the word, and lane 0 missed
# the top's budget by 1.1 ps at the slow corner (flow-transmit-clocks.md).
set tx_word_top_ps 40
set_output_delay -clock clk_tx -max [expr {$serial_period - $tx_word_latest_ps + $tx_word_top_ps}] [get_ports {tx_word[*]}]
set_output_delay -clock clk_tx -min [expr {-$tx_word_earliest_ps}] [get_ports {tx_word[*]}]

# The analog and core outputs leave for the die (400 ps, as at the top). The
# read data and the state leave flops for the top's read multiplexer and its
# READY and FAIL decoders, which take up to 600 ps of the cycle.
set die_outputs [get_ports {therm[*] sign[*] trims[*] cal rx_data[*] rx_valid request[*] ready fail}]
set_output_delay {*}$core_clock -max 400 $die_outputs
set_output_delay {*}$core_clock -min 0 $die_outputs

set status_outputs [get_ports {state[*] reg_rdata[*]}]
set_output_delay {*}$core_clock -max 600 $status_outputs
set_output_delay {*}$core_clock -min 0 $status_outputs
