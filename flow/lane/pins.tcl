# The lane's pins by the side they serve: the die's own ports, with the
# serialiser's clk_tx and the deserialiser's rx_clk, along the bottom edge,
# and the core clock, resets, configuration and status of the register block
# along the top. The top places the sixteen lanes in a row with its die ports
# beneath them (flow/macros.tcl, flow/pins.tcl), so no wire crosses a lane.
# IO_CONSTRAINTS in flow/lane/config.mk.
set_io_pin_constraint -region bottom:* -pin_names {
    clk_tx rx_clk rx_word[*] tx_data[*] far_request[*] tx_word[*] rx_data[*] rx_valid
    request[*] therm[*] sign[*] trims[*] cal
}
set_io_pin_constraint -region top:* -pin_names {
    clk_core reset_n_core reset_n enable kp[*] ki[*] start_code[*] pattern[*]
    trim_override trim_values[*] error_clear fifo_clear state[*] fail_code[*]
    code[*] slip[*] trim_flags[*] lock_words[*] error_count[*] quarter_turns[*]
    fifo_flags[*]
}
