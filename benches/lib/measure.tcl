namespace eval measure {}

proc measure::check_bits {name bits} {
    if {[llength $bits] == 0} {
        error "measure: $name is empty"
    }
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "measure: $name holds '$bit', not a bit"
        }
    }
}

# BIT COMPARISON
# Slides the received bits along the sent ones and keeps the first offset
# with the fewest mismatches. Returns offset, errors and bits compared.
proc measure::compare_bits {sent received} {
    check_bits sent $sent
    check_bits received $received
    set length [llength $received]
    set last [expr {[llength $sent] - $length}]
    if {$last < 0} {
        error "measure: $length received bits but only [llength $sent] sent"
    }
    set bestErrors [expr {$length + 1}]
    set bestOffset -1
    for {set offset 0} {$offset <= $last} {incr offset} {
        set errors 0
        foreach got $received want [lrange $sent $offset [expr {$offset + $length - 1}]] {
            if {$got != $want} { incr errors }
        }
        if {$errors < $bestErrors} {
            set bestErrors $errors
            set bestOffset $offset
        }
    }
    return [dict create offset $bestOffset errors $bestErrors bits $length]
}

# EYE AT THE SLICER INPUT
# times/values hold the input over the compared bits; pattern holds the sent
# bits in order, long enough to align. The bit centre is the middle of the
# widest run of phases that decide every bit right; around it each UI is one
# bit with a known value. Height is the vertical opening at the best phase;
# width is the run of phases open at vref, as a fraction of the UI.
proc measure::eye {times values ui vref pattern {bins 64}} {
    check_bits pattern $pattern
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: eye needs equal time and value lists"
    }
    if {$ui <= 0 || $bins < 8} {
        error "measure: bad UI $ui or bin count $bins"
    }
    set start [lindex $times 0]
    set count [expr {int(floor(([lindex $times end] - $start) / $ui)) - 4}]
    if {$count < 8} {
        error "measure: the record holds fewer than 8 UI"
    }

    # FIND THE BIT CENTRE
    # Phases run over two UI so that a run never wraps. A run of right
    # decisions must also keep one alignment, since a phase past the next
    # crossing reads the next bit and aligns one bit later.
    set best {0 0}
    set length 0
    set lastOffset -1
    for {set bin 0} {$bin < 2 * $bins} {incr bin} {
        set decisions {}
        for {set n 1} {$n <= $count} {incr n} {
            set time [expr {$start + ($n + double($bin) / $bins) * $ui}]
            lappend decisions [expr {[wave::at $times $values $time] > $vref}]
        }
        set result [compare_bits $pattern $decisions]
        set offset [dict get $result offset]
        if {[dict get $result errors] == 0 && ($length == 0 || $offset == $lastOffset)} {
            incr length
        } elseif {[dict get $result errors] == 0} {
            set length 1
        } else {
            set length 0
        }
        set lastOffset $offset
        if {$length > [lindex $best 1]} {
            set best [list [expr {$bin - $length + 1}] $length $offset]
        }
    }
    if {[lindex $best 1] == 0} {
        return [dict create height 0.0 width 0.0 open 0]
    }
    lassign $best first length offset
    set centre [expr {$first + $length / 2}]

    # OPENING AT EACH PHASE AROUND THE CENTRE
    set heights {}
    set open {}
    for {set step [expr {-$bins / 2}]} {$step < $bins / 2} {incr step} {
        set phase [expr {double($centre + $step) / $bins}]
        set lowestOne Inf
        set highestZero -Inf
        for {set n 1} {$n < $count} {incr n} {
            set value [wave::at $times $values [expr {$start + ($n + $phase) * $ui}]]
            if {[lindex $pattern [expr {$offset + $n - 1}]]} {
                set lowestOne [expr {min($lowestOne, $value)}]
            } else {
                set highestZero [expr {max($highestZero, $value)}]
            }
        }
        lappend heights [expr {$lowestOne - $highestZero}]
        lappend open [expr {$lowestOne > $vref && $highestZero < $vref}]
    }
    set height [tcl::mathfunc::max {*}$heights]
    set width [expr {double([lindex [longest_run $open 0] 1]) / $bins}]
    return [dict create height $height width $width open 1]
}

# LONGEST RUN OF ONES
# Returns {first length}; wraps round the end unless wrap is 0.
proc measure::longest_run {flags {wrap 1}} {
    set count [llength $flags]
    set best {0 0}
    if {$wrap && [lsearch -exact $flags 0] < 0} {
        return [list 0 $count]
    }
    set doubled [expr {$wrap ? [concat $flags $flags] : $flags}]
    set length 0
    for {set index 0} {$index < [llength $doubled]} {incr index} {
        if {[lindex $doubled $index]} {
            incr length
            if {$length > [lindex $best 1] && $length <= $count} {
                set best [list [expr {($index - $length + 1) % $count}] $length]
            }
        } else {
            set length 0
        }
    }
    return $best
}

# AVERAGE OVER A WINDOW
# Trapezoidal mean of values between from and to.
proc measure::average {times values from to} {
    if {$to <= $from} {
        error "measure: empty window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: window $from to $to is outside the record"
    }
    set area 0.0
    set lastTime $from
    set lastValue [wave::at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} continue
        if {$time >= $to} break
        set area [expr {$area + 0.5 * ($value + $lastValue) * ($time - $lastTime)}]
        set lastTime $time
        set lastValue $value
    }
    set value [wave::at $times $values $to]
    set area [expr {$area + 0.5 * ($value + $lastValue) * ($to - $lastTime)}]
    return [expr {$area / ($to - $from)}]
}

# ENERGY PER BIT
# current is the supply source's branch current as ngspice gives it, negative
# while the source delivers power.
proc measure::energy_pj_bit {times current volts from to rate} {
    if {$rate <= 0 || $volts <= 0} {
        error "measure: bad rate $rate or supply $volts"
    }
    set power [expr {-$volts * [average $times $current $from $to]}]
    return [expr {$power / $rate * 1e12}]
}
