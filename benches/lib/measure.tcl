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

# START OF BIT 0 AT A NODE
# times/values hold a node carrying bits from some point on; the record must
# start less than one PRBS period after bit 0 arrives. The crossings at level
# set the bit boundaries, a decision in each bit's middle aligns the record
# with the sent bits, and bit 0 starts that many UI before the first whole
# bit in the record. Uses timing::circular_mean.
proc measure::first_bit_time {times values level ui bits} {
    check_bits bits $bits
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: first bit needs equal time and value lists"
    }
    set crossings [wave::crossings $times $values $level both]
    if {[llength $crossings] < 4} {
        error "measure: only [llength $crossings] crossings of [format %.3f $level] V"
    }
    set phase [timing::circular_mean $crossings $ui]
    set start [lindex $times 0]
    set first [expr {$phase + ceil(($start - $phase) / $ui) * $ui}]
    set decisions {}
    for {set time $first} {$time + $ui <= [lindex $times end]} {set time [expr {$time + $ui}]} {
        lappend decisions [expr {[wave::at $times $values [expr {$time + $ui / 2}]] > $level}]
    }
    if {[llength $decisions] < 16} {
        error "measure: the record holds only [llength $decisions] whole bits"
    }
    set result [compare_bits $bits $decisions]
    if {[dict get $result errors] > [llength $decisions] / 50} {
        error "measure: no alignment with the sent bits ([dict get $result errors] of [llength $decisions] differ)"
    }
    return [expr {$first - [dict get $result offset] * $ui}]
}

# EYE OVER GIVEN BITS
# As measure::eye, with the alignment known: bit n of bits occupies start +
# n UI to start + (n + 1) UI at the node. Phases are scanned from half a UI
# before each bit to half a UI after it; the centre is the middle of the
# longest run of phases open at vref, and the height is the largest opening
# within half a UI of it. Returns height, width, centre (a time of the centre
# of bit 0) and open.
proc measure::eye_at {times values ui vref bits start {bins 64}} {
    check_bits bits $bits
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: eye needs equal time and value lists"
    }
    if {$ui <= 0 || $bins < 8} {
        error "measure: bad UI $ui or bin count $bins"
    }
    set count [llength $bits]
    if {$count < 8} {
        error "measure: fewer than 8 bits for the eye"
    }
    if {$start - $ui / 2 < [lindex $times 0] || $start + ($count + 0.5) * $ui > [lindex $times end]} {
        error "measure: the bits run outside the record"
    }
    set heights {}
    set open {}
    for {set bin [expr {-$bins / 2}]} {$bin < $bins + $bins / 2} {incr bin} {
        set phase [expr {double($bin) / $bins}]
        set lowestOne Inf
        set highestZero -Inf
        set index 0
        foreach bit $bits {
            set value [wave::at $times $values [expr {$start + ($index + $phase) * $ui}]]
            if {$bit} {
                set lowestOne [expr {min($lowestOne, $value)}]
            } else {
                set highestZero [expr {max($highestZero, $value)}]
            }
            incr index
        }
        lappend heights [expr {$lowestOne - $highestZero}]
        lappend open [expr {$lowestOne > $vref && $highestZero < $vref}]
    }
    lassign [longest_run $open 0] first length
    if {$length == 0} {
        return [dict create height 0.0 width 0.0 centre {} open 0]
    }
    set middle [expr {$first + ($length - 1) / 2.0}]
    set from [expr {max(0, int(ceil($middle - $bins / 2.0)))}]
    set to [expr {min([llength $heights] - 1, int(floor($middle + $bins / 2.0)))}]
    set height [tcl::mathfunc::max {*}[lrange $heights $from $to]]
    set centre [expr {$start + (double($middle) - $bins / 2) / $bins * $ui}]
    return [dict create height $height width [expr {double($length) / $bins}] centre $centre open 1]
}

# SAMPLING INSTANT AGAINST THE EYE CENTRE
# instants are one slicer's sampling instants; centre is the time of the
# centre of any bit. Returns their circular mean offset from the centre,
# in UI, between -0.5 and 0.5.
proc measure::sample_offset {instants centre ui} {
    if {[llength $instants] == 0} {
        error "measure: no sampling instants"
    }
    if {$centre eq ""} {
        error "measure: no eye centre"
    }
    set mean [timing::circular_mean [lmap time $instants { expr {$time - $centre} }] $ui]
    set offset [expr {$mean / $ui}]
    return [expr {$offset >= 0.5 ? $offset - 1 : $offset}]
}

# THE LARGER OF TWO OFFSETS
# Keeps the sign of the one with the larger magnitude.
proc measure::worst {first second} {
    foreach value [list $first $second] {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
    }
    return [expr {abs($second) > abs($first) ? $second : $first}]
}

# CODE OFFSET MODULO ONE UI
# The difference of two interpolator codes taken modulo 32 codes (one UI)
# into -16 to 15, so a lane locked one UI away reads as placed.
proc measure::code_offset {code placed} {
    foreach value [list $code $placed] {
        if {![string is integer -strict $value] || $value < 0 || $value > 63} {
            error "measure: '$value' is not a code from 0 to 63"
        }
    }
    return [expr {($code - $placed + 16) % 32 - 16}]
}

# EDGE CLOCK AGAINST THE CROSSINGS
# Each data crossing is paired with the edge sampling instant nearest to it,
# and the median of crossing minus instant is returned. Positive when the
# crossings come after the edge clocks.
proc measure::edge_offset {crossings instants ui} {
    if {[llength $crossings] == 0} {
        error "measure: no data crossings"
    }
    if {[llength $instants] == 0} {
        error "measure: no edge sampling instants"
    }
    foreach time [concat $crossings $instants] {
        if {![string is double -strict $time]} {
            error "measure: '$time' is not a time"
        }
    }
    set instants [lsort -real $instants]
    set last [expr {[llength $instants] - 1}]
    set index 0
    set errors {}
    foreach crossing [lsort -real $crossings] {
        while {$index < $last && abs([lindex $instants [expr {$index + 1}]] - $crossing) <= abs([lindex $instants $index] - $crossing)} {
            incr index
        }
        set error [expr {$crossing - [lindex $instants $index]}]
        if {abs($error) > $ui / 2} {
            error "measure: a crossing at $crossing has no edge instant within half a UI"
        }
        lappend errors $error
    }
    set errors [lsort -real $errors]
    set count [llength $errors]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $errors $middle]
    }
    return [expr {([lindex $errors [expr {$middle - 1}]] + [lindex $errors $middle]) / 2.0}]
}

# NARROWING A THRESHOLD WINDOW
# levels evenly spaced from low to top, rising, gave zeros decisions of 0.
# Returns the window between the last level read as 0 and the first read as
# 1, or "below" or "above" when every level read alike.
proc measure::ladder_window {low top levels zeros} {
    if {![string is integer -strict $levels] || $levels < 2} {
        error "measure: a ladder needs two levels or more, not '$levels'"
    }
    if {![string is integer -strict $zeros] || $zeros < 0 || $zeros > $levels} {
        error "measure: '$zeros' zeros from $levels levels"
    }
    if {$top <= $low} {
        error "measure: empty window $low to $top"
    }
    if {$zeros == 0} { return below }
    if {$zeros == $levels} { return above }
    set step [expr {($top - $low) / ($levels - 1.0)}]
    return [list [expr {$low + ($zeros - 1) * $step}] [expr {$low + $zeros * $step}]]
}
