# One lane's budgets, for hardening it as a block. Times in ps and loads in
# fF. The clocks, uncertainty and derate are those of flow/norvane_top.sdc;
# the top times every path across the lane's edge again with the lane's
# timing model in place.
current_design lane

set core_period 1000
set serial_period 500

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
set_max_delay $serial_period -ignore_clock_latency -from [get_clocks rx_clk] -to [get_clocks clk_core]
set_false_path -hold -from [get_clocks rx_clk] -to [get_clocks clk_core]

# The raw reset is asserted asynchronously and released through the lane's
# own receive-domain synchroniser.
set_max_delay $serial_period -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# INPUTS
# The deserialiser's words, as in the top's constraints.
set_input_delay -clock rx_clk -max 60 [get_ports {rx_word[*]}]
set_input_delay -clock rx_clk -min 13 [get_ports {rx_word[*]}]

# Ports on core-clocked registers count from the mean arrival of clk_core at
# the lane's registers once the tree is built, as in the top's constraints.
# Core data and the far request come from the die (40 % of the cycle left,
# as at the top). The configuration and the released resets come from the
# top's register block and synchronisers, whose flops and wires take up to
# 300 ps of the cycle.
source /opt/signoff/sdc.tcl
set core_clock [at_mean_arrival clk_core]
set tx_clock [at_mean_arrival clk_tx]

set die_inputs [get_ports {tx_data[*] far_request[*]}]
set_input_delay {*}$core_clock -max 400 $die_inputs
set_input_delay {*}$core_clock -min 0 $die_inputs

set register_inputs [get_ports {enable kp[*] ki[*] start_code[*] pattern[*] trim_override trim_values[*] error_clear reset_n_core}]
set_input_delay {*}$core_clock -max 300 $register_inputs
set_input_delay {*}$core_clock -min 0 $register_inputs
set_input_delay {*}$tx_clock -max 150 [get_ports reset_n_tx]
set_input_delay {*}$tx_clock -min 0 [get_ports reset_n_tx]

# OUTPUTS
# tx_word as at the top, from the mean arrival of clk_tx.
set_output_delay {*}$tx_clock -max 100 [get_ports {tx_word[*]}]
set_output_delay {*}$tx_clock -min -20 [get_ports {tx_word[*]}]

# The analog and core outputs leave for the die (400 ps, as at the top); the
# status goes to the register block's read multiplexer and prdata, which
# take up to 600 ps of the cycle.
set die_outputs [get_ports {therm[*] sign[*] trims[*] cal rx_data[*] rx_valid request[*]}]
set_output_delay {*}$core_clock -max 400 $die_outputs
set_output_delay {*}$core_clock -min 0 $die_outputs

set status_outputs [get_ports {state[*] fail_code[*] code[*] slip[*] trim_flags[*] lock_words[*] error_count[*] quarter_turns[*]}]
set_output_delay {*}$core_clock -max 600 $status_outputs
set_output_delay {*}$core_clock -min 0 $status_outputs
