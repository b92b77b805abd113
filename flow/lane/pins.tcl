# The lane's pins by the side they serve: the die's own ports, with the
# serialiser's clk_tx and the deserialiser's rx_clk, along the bottom edge,
# and the core clock, resets and the register bus of the top
# along the top. The top places the lanes in two rows with their die ports
# toward the nearer edge (flow/macros.tcl, flow/pins.tcl), so no wire crosses
# a lane.
# IO_CONSTRAINTS in flow/lane/config.mk.
set_io_pin_constraint -region bottom:* -pin_names {
    clk_tx rx_clk rx_word[*] tx_data[*] far_request[*] tx_word[*] rx_data[*] rx_valid
    request[*] therm[*] sign[*] trims[*] cal ready fail
}
set_io_pin_constraint -region top:* -pin_names {
    clk_core reset_n_core reset_n enable reg_select reg_write reg_offset[*]
    reg_wdata[*] reg_rdata[*] state[*]
}
