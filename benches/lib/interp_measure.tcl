namespace eval interp {}

# WAVEFORM CHECKS

proc interp::check_waveform {times values} {
    if {[llength $times] != [llength $values]} {
        error "waveform has [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "waveform has fewer than two samples"
    }
    set previous {}
    foreach t $times v $values {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "waveform sample is not a number: '$t' '$v'"
        }
        if {$previous ne {} && $t <= $previous} {
            error "waveform times do not increase at $t"
        }
        set previous $t
    }
}

# EDGES

# Times where the waveform crosses level in the given direction, by linear interpolation.
proc interp::crossings {times values level {direction rise}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, got '$direction'"
    }
    check_waveform $times $values
    set edges {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            lappend edges [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $edges
}

# PHASE

proc interp::wrap {value period} {
    set wrapped [expr {fmod($value, $period)}]
    if {$wrapped < 0} {
        set wrapped [expr {$wrapped + $period}]
    }
    return $wrapped
}

# Mean phase of the edges inside [start, end) against reference edges at reference + n * period.
proc interp::code_phase {edges reference period start end} {
    if {$period <= 0} {
        error "period must be positive"
    }
    set first {}
    set sum 0.0
    set count 0
    foreach edge $edges {
        if {$edge < $start || $edge >= $end} {
            continue
        }
        set phase [wrap [expr {$edge - $reference}] $period]
        # Unwrap against the first edge so that a phase near 0 and one near period average correctly.
        if {$first eq {}} {
            set first $phase
        } else {
            set phase [expr {$first + [signed_difference $phase $first $period]}]
        }
        set sum [expr {$sum + $phase}]
        incr count
    }
    if {$count == 0} {
        error "no edge between $start and $end"
    }
    return [wrap [expr {$sum / $count}] $period]
}

# Difference a - b folded into [-period/2, period/2).
proc interp::signed_difference {a b period} {
    set half [expr {$period / 2.0}]
    return [expr {[wrap [expr {$a - $b + $half}] $period] - $half}]
}

# Steps between adjacent codes, the step from the last code back to the first included last.
proc interp::steps {phases period} {
    if {[llength $phases] < 2} {
        error "need at least two phases"
    }
    foreach phase $phases {
        if {![string is double -strict $phase]} {
            error "phase is not a number: '$phase'"
        }
    }
    set result {}
    set count [llength $phases]
    for {set n 0} {$n < $count} {incr n} {
        set next [lindex $phases [expr {($n + 1) % $count}]]
        lappend result [signed_difference $next [lindex $phases $n] $period]
    }
    set total [expr {[tcl::mathop::+ {*}$result]}]
    if {abs($total - $period) > 1e-6 * $period} {
        error "phases do not span one period (sum of steps $total)"
    }
    return $result
}

proc interp::largest {values} {
    if {[llength $values] == 0} {
        error "empty list"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc interp::smallest {values} {
    if {[llength $values] == 0} {
        error "empty list"
    }
    return [tcl::mathfunc::min {*}$values]
}

# GLITCHES

# Counts the edges missing, extra, or more than tolerance outside the span between the phases
# before and after a code step, over the reference cycles whose expected edge falls in [start, end).
proc interp::glitches {edges reference period start end before after tolerance} {
    if {$end <= $start} {
        error "empty glitch window"
    }
    set shift [signed_difference $after $before $period]
    set low [expr {$shift < 0 ? $before + $shift : $before}]
    set high [expr {$shift < 0 ? $before : $before + $shift}]
    set centre [expr {($low + $high) / 2.0}]
    set first [expr {int(ceil(($start - $reference - $centre) / $period))}]
    set last [expr {int(ceil(($end - $reference - $centre) / $period)) - 1}]
    if {$last < $first} {
        error "glitch window holds no whole cycle"
    }
    set count 0
    for {set n $first} {$n <= $last} {incr n} {
        set middle [expr {$reference + $n * $period + $centre}]
        set found {}
        foreach edge $edges {
            if {$edge >= $middle - $period / 2.0 && $edge < $middle + $period / 2.0} {
                lappend found $edge
            }
        }
        if {[llength $found] == 0} {
            incr count
            continue
        }
        incr count [expr {[llength $found] - 1}]
        set placed 0
        foreach edge $found {
            set offset [expr {$edge - $reference - $n * $period}]
            if {$offset >= $low - $tolerance && $offset <= $high + $tolerance} {
                set placed 1
            }
        }
        if {!$placed} {
            incr count
        }
    }
    return $count
}

# TIME CONSTANT

# First-order time constant that turns a square current of the given period and fully
# switched swing into a node of the given peak amplitude: amplitude = swing * tanh(period / 4 tau).
proc interp::square_tau {amplitude swing period} {
    foreach value [list $amplitude $swing $period] {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
    }
    if {$amplitude <= 0 || $swing <= 0 || $amplitude >= $swing} {
        error "amplitude $amplitude must lie between 0 and the swing $swing"
    }
    set ratio [expr {double($amplitude) / $swing}]
    return [expr {$period / (2 * log((1 + $ratio) / (1 - $ratio)))}]
}

# CLOCK BUFFER THRESHOLD

# Half the peak-to-peak of plus - minus over the samples inside [start, end).
proc interp::amplitude {times plus minus start end} {
    check_waveform $times $plus
    check_waveform $times $minus
    set difference {}
    foreach t $times p $plus m $minus {
        if {$t >= $start && $t < $end} {
            lappend difference [expr {$p - $m}]
        }
    }
    if {[llength $difference] < 2} {
        error "fewer than two samples between $start and $end"
    }
    return [expr {([largest $difference] - [smallest $difference]) / 2.0}]
}

# Cycles, of the given count from start, in which the waveform rises through the middle of
# low and high exactly once and swings below low and above high. Each cycle is the period
# centred on where the clock's own rising edge is due, taken from its first rising edge at or
# after start, so an edge that sits on a fixed boundary is never counted twice or missed.
proc interp::full_toggles {times values period start cycles low high} {
    check_waveform $times $values
    if {$low >= $high} {
        error "low level $low is not below high level $high"
    }
    if {$cycles < 1 || $period <= 0} {
        error "need at least one cycle of positive period"
    }
    set end [expr {$start + ($cycles + 1) * $period}]
    if {$start < [lindex $times 0] || $end > [lindex $times end]} {
        error "window $start to $end lies outside the waveform"
    }
    set middle [expr {($low + $high) / 2.0}]
    set rises [crossings $times $values $middle rise]
    set anchor {}
    foreach edge $rises {
        if {$edge >= $start} {
            set anchor $edge
            break
        }
    }
    if {$anchor eq {}} {
        return 0
    }
    set skipped [expr {int(($anchor - $start) / $period)}]
    set good 0
    for {set n 0} {$n < $cycles} {incr n} {
        set centre [expr {$anchor + ($n - $skipped) * $period}]
        set from [expr {$centre - $period / 2.0}]
        set to [expr {$centre + $period / 2.0}]
        set minimum Inf
        set maximum -Inf
        foreach t $times v $values {
            if {$t >= $from && $t < $to} {
                set minimum [expr {min($minimum, $v)}]
                set maximum [expr {max($maximum, $v)}]
            }
        }
        set count 0
        foreach edge $rises {
            if {$edge >= $from && $edge < $to} {
                incr count
            }
        }
        if {$minimum < $low && $maximum > $high && $count == 1} {
            incr good
        }
    }
    return $good
}

# Smallest passing value after a fixed number of halvings of [lower, upper]. The test is a
# command prefix that takes the value and returns 1 for a pass. lower is taken to fail and
# upper to pass, and neither is tried.
proc interp::bisect {lower upper steps test} {
    foreach value [list $lower $upper] {
        if {![string is double -strict $value]} {
            error "bound is not a number: '$value'"
        }
    }
    if {$lower >= $upper} {
        error "lower bound $lower is not below upper bound $upper"
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        error "step count must be a positive integer, got '$steps'"
    }
    for {set n 0} {$n < $steps} {incr n} {
        set middle [expr {($lower + $upper) / 2.0}]
        set pass [{*}$test $middle]
        if {$pass ni {0 1}} {
            error "test returned '$pass' at $middle, not 0 or 1"
        }
        if {$pass} {
            set upper $middle
        } else {
            set lower $middle
        }
    }
    return $upper
}

# DUTY

# Mean fraction of the period spent above level, over the whole cycles that start with a
# rising crossing inside [start, end) and end with the next one.
proc interp::duty {times values level start end} {
    set rises [crossings $times $values $level rise]
    set falls [crossings $times $values $level fall]
    set rises [lmap edge $rises {expr {$edge >= $start && $edge < $end ? $edge : [continue]}}]
    set fractions {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall [lsearch -inline -real -sorted -bisect $falls $next]
        if {$fall eq {} || $fall <= $rise} {
            error "no falling edge between the rising edges at $rise and $next"
        }
        lappend fractions [expr {($fall - $rise) / ($next - $rise)}]
    }
    if {[llength $fractions] == 0} {
        error "no whole cycle between $start and $end"
    }
    return [expr {[tcl::mathop::+ {*}$fractions] / [llength $fractions]}]
}
