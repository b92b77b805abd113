# Times in ps and loads in fF, the units of the ASAP7 Liberty.
current_design norvane_top

set lanes 16
set core_period 1000
set serial_period 500

# CLOCKS
# clk_core is clk_tx divided by two in the transmit divider, both rising
# together, so the two are timed as one synchronous pair.
create_clock -name clk_core -period $core_period [get_ports clk_core]
create_clock -name clk_tx -period $serial_period [get_ports clk_tx]

# Every lane's receive clock comes from its own deserialiser divider and has
# no fixed phase to the core clock or to the other lanes.
for {set n 0} {$n < $lanes} {incr n} {
    create_clock -name rx_clk_$n -period $serial_period [get_ports "rx_clk\[$n\]"]
}

# Forwarded-clock jitter and the divider's duty error
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# OCV DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LOADS AND DRIVERS
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# CLOCK-DOMAIN CROSSINGS
# The receive words reach the core through the Gray-pointer FIFO, whose
# pointer passes two synchroniser flops. Each crossing keeps a bound of one
# receive period on its wire and logic, so the pointer bits arrive within one
# core cycle of each other and the FIFO entry settles before the pointer that
# announces it. Hold has no meaning across the crossing.
for {set n 0} {$n < $lanes} {incr n} {
    set_max_delay $serial_period -ignore_clock_latency -from [get_clocks rx_clk_$n] -to [get_clocks clk_core]
    set_false_path -hold -from [get_clocks rx_clk_$n] -to [get_clocks clk_core]
}

# The reset is asserted asynchronously and released through a two-flop
# synchroniser in every domain, so only its wire delay is bounded.
set_max_delay $serial_period -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# INPUTS
# The deserialiser launches each lane's words on the edge of its own receive
# clock. In the transistor lane runs of the sign-off the outputs moved 13.8 to
# 15.9 ps after ck2 at ff and 23.7 to 28.9 ps at ss, so the bounds are 13 and
# 60 ps. The gearbox takes them on the falling edge.
for {set n 0} {$n < $lanes} {incr n} {
    set word {}
    for {set bit [expr {24 * $n}]} {$bit < 24 * ($n + 1)} {incr bit} {
        lappend word [get_ports "rx_word\[$bit\]"]
    }
    set_input_delay -clock rx_clk_$n -max 60 $word
    set_input_delay -clock rx_clk_$n -min 13 $word
}

# Core data, the far request sideband and APB come from core-clocked
# registers elsewhere on the die, with 40 % of the cycle left for their route.
# Their delays count from the mean arrival of clk_core at our registers once
# the tree is built, because those registers hang on the same tree, and from
# the port before it.
source /opt/signoff/sdc.tcl
set core_clock [at_mean_arrival clk_core]

set core_inputs [get_ports {tx_data[*] far_request[*] psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay {*}$core_clock -max 400 $core_inputs
set_input_delay {*}$core_clock -min 0 $core_inputs

# OUTPUTS
# The serialiser samples tx_word on the next rising clk_tx edge, with setup
# and route inside 20 % of its period. Its word clock is a leaf of the same
# clk_tx tree as the lanes' registers, so the delays count from the tree's
# mean arrival. Counted from the port, the tree's own 250 ps and the port's
# drive of its root left a placed top 300 ps short at the slow corner
# (flow-floorplan.md).
set tx_clock [at_mean_arrival clk_tx]
set_output_delay {*}$tx_clock -max 100 [get_ports {tx_word[*]}]
set_output_delay {*}$tx_clock -min -20 [get_ports {tx_word[*]}]

# The interpolator retimes therm and sign on its own receive-divider clock,
# and the trims and cal change only between sequencer states. They are
# budgeted as core outputs all the same, so a code step settles within the
# cycle that sent it.
set analog_outputs [get_ports {therm[*] sign[*] trims[*] cal[*]}]
set_output_delay {*}$core_clock -max 400 $analog_outputs
set_output_delay {*}$core_clock -min 0 $analog_outputs

set core_outputs [get_ports {rx_data[*] rx_valid[*] request[*] ready[*] fail[*] prdata[*] pready pslverr}]
set_output_delay {*}$core_clock -max 400 $core_outputs
set_output_delay {*}$core_clock -min 0 $core_outputs
