namespace eval timing {}

# CIRCULAR MEAN OF TIMES MODULO A PERIOD
proc timing::circular_mean {times span} {
    set pi [expr {acos(-1)}]
    set x 0.0
    set y 0.0
    foreach time $times {
        set angle [expr {2 * $pi * $time / $span}]
        set x [expr {$x + cos($angle)}]
        set y [expr {$y + sin($angle)}]
    }
    set mean [expr {atan2($y, $x) / (2 * $pi) * $span}]
    return [expr {$mean < 0 ? $mean + $span : $mean}]
}

# LAG BETWEEN TWO CROSSING SEQUENCES
# The same periodic pattern seen at two nodes. Each shift of the second list
# pairs the crossings one way; the right pairings spread only by the
# pattern's own ISI, the wrong ones by a UI or more. Of the pairings that
# spread least (within 5 ps of the best), the smallest positive lag is taken.
proc timing::pair_lag {first second} {
    set candidates {}
    for {set shift 0} {$shift < 8} {incr shift} {
        set lags {}
        foreach a $first b [lrange $second $shift end] {
            if {$a eq "" || $b eq ""} break
            lappend lags [expr {$b - $a}]
        }
        if {[llength $lags] < 4} continue
        set mean [expr {[tcl::mathop::+ {*}$lags] / [llength $lags]}]
        set spread [expr {[tcl::mathfunc::max {*}$lags] - [tcl::mathfunc::min {*}$lags]}]
        if {$mean > 0} {
            lappend candidates [list $spread $mean]
        }
    }
    if {[llength $candidates] == 0} { error "no lag pairs the two crossing lists" }
    set least [tcl::mathfunc::min {*}[lmap candidate $candidates { lindex $candidate 0 }]]
    if {$least > 25e-12} { error "no lag pairs the two crossing lists within 25 ps" }
    set best {}
    foreach candidate $candidates {
        lassign $candidate spread mean
        if {$spread <= $least + 5e-12 && ($best eq "" || $mean < $best)} {
            set best $mean
        }
    }
    return $best
}

# RISE AND FALL SKEW
# Rising against falling crossings of a pattern that holds the complement of
# each of its runs, so a symmetric driver gives the same phase to both.
# Positive when rising crossings come late, within half a period either way.
proc timing::rise_fall_skew {rises falls span} {
    if {[llength $rises] < 2 || [llength $falls] < 2} {
        error "rise and fall skew needs two crossings of each direction"
    }
    set difference [expr {[circular_mean $rises $span] - [circular_mean $falls $span]}]
    return [expr {[wrap [expr {$difference + $span / 2}] $span] - $span / 2}]
}

proc timing::wrap {time span} {
    set value [expr {fmod($time, $span)}]
    return [expr {$value < 0 ? $value + $span : $value}]
}

# PLACE THE CODE
# Rows hold a code and its D0, E0, D1 and E1 edge times modulo the half-rate
# period. D0 and D1 each belong at the middle of the UI after a crossing;
# since the two mixer outputs need not be exactly half a period apart, the
# code whose D0 and D1 edges straddle that phase most evenly is taken.
proc timing::place_code {table crossingPhase ui} {
    set target [wrap [expr {$crossingPhase + $ui / 2}] $ui]
    set best {}
    foreach row $table {
        lassign $row code d0 e0 d1
        set phase [circular_mean [list [wrap $d0 $ui] [wrap $d1 $ui]] $ui]
        set error [expr {abs([wrap [expr {$phase - $target + $ui / 2}] $ui] - $ui / 2)}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $code $error]
        }
    }
    return $best
}

# PLACE THE EDGE CLOCKS
# The code whose E0 and E1 phase, modulo the UI, lies nearest the phase the
# edge clocks have at code moved by shift.
proc timing::place_edge_code {table code shift ui} {
    set phases {}
    foreach row $table {
        if {[llength $row] < 5} {
            error "edge placement: row '$row' has no E1 time"
        }
        lassign $row rowCode d0 e0 d1 e1
        dict set phases $rowCode [circular_mean [list [wrap $e0 $ui] [wrap $e1 $ui]] $ui]
    }
    if {![dict exists $phases $code]} {
        error "edge placement: code $code is not in the table"
    }
    set target [wrap [expr {[dict get $phases $code] + $shift}] $ui]
    set best {}
    dict for {rowCode phase} $phases {
        set error [expr {abs([wrap [expr {$phase - $target + $ui / 2}] $ui] - $ui / 2)}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $rowCode $error]
        }
    }
    return [lindex $best 0]
}

# ABSOLUTE CLOCK DELAYS
# Edge times come modulo the period. Each row ends with the times of a chain
# of nodes from the clock receiver's output to the interpolator input at the
# farthest tap: the receiver follows the bench edge by less than a period,
# each node follows the one before by less than a period, and D0 follows the
# tap by less than a period at code 0. From there D0 is unwrapped over the
# codes, and E0, D1 and E1 are placed within the period after D0.
proc timing::absolute_delays {table reference period} {
    set rows {}
    set last ""
    foreach row $table {
        lassign $row code d0 e0 d1 e1
        set chain [lrange $row 5 end]
        if {[llength $chain] < 2} {
            error "absolute delays: row '$row' has no receiver and tap times"
        }
        set front [wrap [expr {[lindex $chain 0] - $reference}] $period]
        foreach before [lrange $chain 0 end-1] after [lrange $chain 1 end] {
            set front [expr {$front + [wrap [expr {$after - $before}] $period]}]
        }
        set tap [lindex $chain end]
        set path [wrap [expr {$d0 - $tap}] $period]
        if {$last ne ""} {
            while {$path < $last - $period / 2} { set path [expr {$path + $period}] }
        }
        set last $path
        set first [expr {$front + $path}]
        set out [list $code $first]
        foreach clock [list $e0 $d1 $e1] {
            lappend out [expr {$first + [wrap [expr {$clock - $d0}] $period]}]
        }
        lappend rows $out
    }
    return $rows
}

# CODES BETWEEN MEASURED ONES
# Rows hold a code and edge times modulo the period, in rising code order.
# Each code from the first row to the last that has no row of its own takes
# the straight line between its measured neighbours, across the wrap where
# that is the shorter way.
proc timing::fill_codes {rows period} {
    set filled {}
    set last ""
    foreach row $rows {
        set code [lindex $row 0]
        if {![string is integer -strict $code] || [llength $row] < 2} {
            error "fill codes: row '$row' has no code and times"
        }
        if {$last ne ""} {
            lassign $last before
            if {$code <= $before} {
                error "fill codes: code $code follows code $before"
            }
            if {[llength $row] != [llength $last]} {
                error "fill codes: rows of codes $before and $code differ in length"
            }
            for {set missing [expr {$before + 1}]} {$missing < $code} {incr missing} {
                set fraction [expr {double($missing - $before) / ($code - $before)}]
                set out [list $missing]
                foreach low [lrange $last 1 end] high [lrange $row 1 end] {
                    set step [expr {[wrap [expr {$high - $low + $period / 2}] $period] - $period / 2}]
                    lappend out [wrap [expr {$low + $fraction * $step}] $period]
                }
                lappend filled $out
            }
        }
        lappend filled $row
        set last $row
    }
    return $filled
}
