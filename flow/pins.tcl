# The top's ports by side. Lanes 0 to 7 have their die ports, with their
# clk_tx, rx_clk, READY and FAIL, along the bottom edge and lanes 8 to 15
# along the top, beside each row of lanes (flow/macros.tcl); the core clock,
# reset and APB inputs are on the left edge and the APB outputs on the right,
# level with the bus block between the rows. With the flags on the right
# edge, lane 8's READY missed the slow corner by 120 ps after global route.
# IO_CONSTRAINTS in flow/config.mk.
set widths {
    clk_tx 1 rx_clk 1 rx_word 24 tx_data 16 far_request 2 tx_word 8 rx_data 16
    rx_valid 1 request 2 therm 16 sign 2 trims 24 cal 1 ready 1 fail 1
}
set lower {}
set upper {}
dict for {name width} $widths {
    for {set bit 0} {$bit < 16 * $width} {incr bit} {
        if {$bit < 8 * $width} {
            lappend lower "$name\[$bit\]"
        } else {
            lappend upper "$name\[$bit\]"
        }
    }
}
set_io_pin_constraint -region bottom:* -pin_names $lower
set_io_pin_constraint -region top:* -pin_names $upper
set_io_pin_constraint -region left:* -pin_names {
    clk_core reset_n psel penable pwrite paddr[*] pwdata[*]
}
set_io_pin_constraint -region right:* -pin_names {prdata[*] pready pslverr}
