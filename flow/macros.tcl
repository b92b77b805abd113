# Places the sixteen hardened lanes in two rows of eight that face each
# other across the bus block: lanes 0 to 7 along the bottom with their
# die pins down, lanes 8 to 15 along the top, mirrored, with their die pins
# up (flow/lane/pins.tcl). Each lane's die ports lie beside it on the nearer
# edge (flow/pins.tcl), so no wire crosses a lane. Sourced by the flow's
# macro placement step (MACRO_PLACEMENT_TCL in flow/config.mk). Units are
# um. See flow-floorplan.md for the grid and the single row tried first.
# Lanes are 30.9 by 59.8 um. The 10 um strips along the edges take the
# die ports' wires, and the 20.4 um between the rows the bus block. At a
# pitch of 31.0 um the 0.1 um gaps between lanes left power-grid channels
# that the grid generator could not repair (PDN-0179).
set pitch 31.4
set left 4.0
set bottom 12.0
set top_row 92.0

set block [ord::get_db_block]
set placed 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "lane"} continue
    if {![regexp {lanes\\?\[(\d+)\\?\]} [$inst getName] -> n]} {
        error "macros.tcl: cannot read the lane number of [$inst getName]"
    }
    if {$n < 8} {
        place_macro -macro_name [$inst getName] -location [list [expr {$left + $n * $pitch}] $bottom] -orientation R0
    } else {
        place_macro -macro_name [$inst getName] -location [list [expr {$left + ($n - 8) * $pitch}] $top_row] \
            -orientation MX
    }
    incr placed
}
if {$placed != 16} {
    error "macros.tcl: placed $placed lanes, not 16"
}
