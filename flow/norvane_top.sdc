# Times in ps and loads in fF, the units of the ASAP7 Liberty.
current_design norvane_top

set lanes 16
set core_period 1000
set serial_period 500

# Serialiser input window: tx_word may change from this early to this late
# after the rising edge of its own lane's clk_tx port.
set tx_word_earliest_ps 20
set tx_word_latest_ps 400

# CLOCKS
# Every lane's transmit clock is its own serialiser's ck2 from txdiv, and its
# receive clock comes from its own deserialiser divider. The core clock is
# locked to them in frequency through the forwarded clock but has no designed
# phase to any of them, and no lane clock has one to another.
create_clock -name clk_core -period $core_period [get_ports clk_core]
for {set n 0} {$n < $lanes} {incr n} {
    create_clock -name clk_tx_$n -period $serial_period [get_ports "clk_tx\[$n\]"]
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
# The receive words reach the core through a Gray-pointer FIFO from each
# lane's rx_clk, and the core words reach each lane's clk_tx through another.
# Each FIFO's write pointer passes two synchroniser flops on the reading
# clock. The pattern select crosses into clk_tx on its own synchroniser, and
# the transmit FIFO's flags come back to the core on theirs. Every path
# between the core clock and a lane clock, in both directions, keeps a bound
# of one serial period on its wire and logic: the pointer bits then arrive
# within one write period of each other, and a FIFO entry settles well before
# the pointer that announces it is read (two reading edges later). Hold has no
# meaning across the crossings.
for {set n 0} {$n < $lanes} {incr n} {
    foreach lane_clock [list rx_clk_$n clk_tx_$n] {
        set_max_delay $serial_period -ignore_clock_latency -from [get_clocks $lane_clock] -to [get_clocks clk_core]
        set_max_delay $serial_period -ignore_clock_latency -from [get_clocks clk_core] -to [get_clocks $lane_clock]
        set_false_path -hold -from [get_clocks $lane_clock] -to [get_clocks clk_core]
        set_false_path -hold -from [get_clocks clk_core] -to [get_clocks $lane_clock]
    }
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
# Each lane's tx_word leaves the lane's own output register on its clk_tx and
# is taken by that lane's serialiser, whose latches run on the ck2 that drives
# the clk_tx port. The budget therefore counts from the port's edge, with the
# lane's clock tree inside it, and holds the change at the serialiser within
# its measured input window.
for {set n 0} {$n < $lanes} {incr n} {
    set word {}
    for {set bit [expr {8 * $n}]} {$bit < 8 * ($n + 1)} {incr bit} {
        lappend word [get_ports "tx_word\[$bit\]"]
    }
    set_output_delay -clock clk_tx_$n -max [expr {$serial_period - $tx_word_latest_ps}] $word
    set_output_delay -clock clk_tx_$n -min [expr {-$tx_word_earliest_ps}] $word
}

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
