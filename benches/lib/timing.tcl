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
# The same periodic pattern seen at two nodes: the smallest positive lag at
# which every crossing of the first list has its twin in the second.
proc timing::pair_lag {first second} {
    set best {}
    for {set shift 0} {$shift < 8} {incr shift} {
        set lags {}
        foreach a $first b [lrange $second $shift end] {
            if {$a eq "" || $b eq ""} break
            lappend lags [expr {$b - $a}]
        }
        if {[llength $lags] < 4} continue
        set mean [expr {[tcl::mathop::+ {*}$lags] / [llength $lags]}]
        if {$mean <= 0} continue
        set spread [expr {[tcl::mathfunc::max {*}$lags] - [tcl::mathfunc::min {*}$lags]}]
        if {$spread < 5e-12 && ($best eq "" || $mean < $best)} {
            set best $mean
        }
    }
    if {$best eq ""} { error "no lag pairs the two crossing lists" }
    return $best
}

proc timing::wrap {time span} {
    set value [expr {fmod($time, $span)}]
    return [expr {$value < 0 ? $value + $span : $value}]
}

# PLACE THE CODE
# The data slicers belong at the middle of the UI after the crossing; both
# clocks repeat every UI modulo the half-rate period, so the code whose D0
# edge lands nearest that phase is taken.
proc timing::place_code {table crossingPhase ui} {
    set target [wrap [expr {$crossingPhase + $ui / 2}] $ui]
    set best {}
    foreach row $table {
        set error [expr {abs([wrap [expr {[lindex $row 1] - $target + $ui / 2}] $ui] - $ui / 2)}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list [lindex $row 0] $error]
        }
    }
    return $best
}

