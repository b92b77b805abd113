namespace eval prbs {}

# PRBS OF ORDER 7, 9 OR 11
# Fibonacci form with the usual taps (x^7+x^6+1, x^9+x^5+1, x^11+x^9+1),
# seeded with all ones, so each sequence starts with order ones.
proc prbs::sequence {order count} {
    set taps [dict create 7 {7 6} 9 {9 5} 11 {11 9}]
    if {![dict exists $taps $order]} {
        error "prbs: no taps for order $order"
    }
    if {![string is integer -strict $count] || $count < 0} {
        error "prbs: bad bit count '$count'"
    }
    lassign [dict get $taps $order] first second
    set state [expr {(1 << $order) - 1}]
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set out [expr {($state >> ($order - 1)) & 1}]
        set feedback [expr {(($state >> ($first - 1)) ^ ($state >> ($second - 1))) & 1}]
        set state [expr {(($state << 1) | $feedback) & ((1 << $order) - 1)}]
        lappend bits $out
    }
    return $bits
}
