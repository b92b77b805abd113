package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches lib interp_measure.tcl]

proc close_to {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

# Square wave of the given period, rising at delay, sampled every step with linear edges of width edge.
proc square {period delay duration step edge high} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $duration} {set t [expr {$t + $step}]} {
        set x [interp::wrap [expr {$t - $delay}] $period]
        if {$x < $edge} {
            set v [expr {$high * $x / $edge}]
        } elseif {$x < $period / 2.0} {
            set v $high
        } elseif {$x < $period / 2.0 + $edge} {
            set v [expr {$high * (1 - ($x - $period / 2.0) / $edge)}]
        } else {
            set v 0.0
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

# EDGES

test crossings-1 {rising edges of a known square wave} -body {
    lassign [square 100.0 10.0 450.0 0.5 8.0 1.0] times values
    set edges [interp::crossings $times $values 0.5 rise]
    list [llength $edges] [close_to [lindex $edges 0] 14.0 1e-6] [close_to [lindex $edges 3] 314.0 1e-6]
} -result {5 1 1}

test crossings-2 {falling edges sit half a period later, not on the rising ones} -body {
    lassign [square 100.0 10.0 450.0 0.5 8.0 1.0] times values
    set edges [interp::crossings $times $values 0.5 fall]
    close_to [lindex $edges 0] 64.0 1e-6
} -result 1

test crossings-3 {unequal lengths are refused} -body {
    interp::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {waveform has 3 times but 2 values}

test crossings-4 {text in a waveform is refused} -body {
    interp::crossings {0 1 2} {0 abc 1} 0.5
} -returnCodes error -match glob -result {waveform sample is not a number*}

test crossings-5 {times that go back are refused} -body {
    interp::crossings {0 2 1} {0 1 0} 0.5
} -returnCodes error -match glob -result {waveform times do not increase*}

test crossings-6 {an empty waveform is refused} -body {
    interp::crossings {} {} 0.5
} -returnCodes error -match glob -result {waveform has fewer than two samples}

# PHASE

test code_phase-1 {mean phase of edges against the reference} {
    close_to [interp::code_phase {112.0 237.0 362.0 487.0} 100.0 125.0 200.0 500.0] 12.0
} 1

test code_phase-2 {edges each side of the reference average to the reference, not half a period} {
    close_to [interp::code_phase {224.0 351.0} 100.0 125.0 0.0 1000.0] 0.0 1e-9
} 1

test code_phase-3 {a window with no edge is refused} -body {
    interp::code_phase {112.0 237.0} 100.0 125.0 300.0 400.0
} -returnCodes error -match glob -result {no edge between*}

test steps-1 {uniform phases give uniform steps, the wrap included} {
    set phases {}
    for {set n 0} {$n < 64} {incr n} {lappend phases [expr {$n * 125.0 / 64}]}
    set steps [interp::steps $phases 125.0]
    list [llength $steps] [close_to [interp::largest $steps] 1.953125 1e-9] [close_to [lindex $steps end] 1.953125 1e-9]
} {64 1 1}

test steps-2 {a reversed pair shows as a negative step} {
    set phases {0.0 40.0 30.0 80.0 100.0}
    set steps [interp::steps $phases 125.0]
    list [interp::smallest $steps] [interp::largest $steps] [lindex $steps end]
} {-10.0 50.0 25.0}

test steps-3 {phases that circle twice are refused} -body {
    interp::steps {0.0 60.0 120.0 55.0 110.0} 125.0
} -returnCodes error -match glob -result {phases do not span one period*}

test steps-4 {phases that run backwards are refused} -body {
    interp::steps {0.0 100.0 75.0 50.0 25.0} 125.0
} -returnCodes error -match glob -result {phases do not span one period*}

test steps-5 {a garbled phase is refused} -body {
    interp::steps {0.0 x 80.0} 125.0
} -returnCodes error -match glob -result {phase is not a number*}

test largest-1 {picks the worst in either order} {
    list [interp::largest {1.0 4.5 2.0}] [interp::largest {4.5 1.0 2.0}] [interp::largest {2.0 1.0 4.5}]
} {4.5 4.5 4.5}

test smallest-1 {picks the worst in either order} {
    list [interp::smallest {1.0 -0.5 2.0}] [interp::smallest {-0.5 1.0 2.0}] [interp::smallest {2.0 1.0 -0.5}]
} {-0.5 -0.5 -0.5}

test smallest-2 {an empty list is refused} -body {
    interp::smallest {}
} -returnCodes error -result {empty list}

# GLITCHES

proc edge_train {reference period first last phase} {
    set edges {}
    for {set n $first} {$n <= $last} {incr n} {
        lappend edges [expr {$reference + $n * $period + $phase}]
    }
    return $edges
}

test glitches-1 {a clean step counts nothing} {
    set edges [concat [edge_train 0.0 125.0 0 4 30.0] [edge_train 0.0 125.0 5 9 32.0]]
    interp::glitches $edges 0.0 125.0 0.0 1250.0 30.0 32.0 2.0
} 0

test glitches-2 {a missing edge counts one} {
    set edges [concat [edge_train 0.0 125.0 0 3 30.0] [edge_train 0.0 125.0 5 9 32.0]]
    interp::glitches $edges 0.0 125.0 0.0 1250.0 30.0 32.0 2.0
} 1

test glitches-3 {an extra edge counts one} {
    set edges [lsort -real [concat [edge_train 0.0 125.0 0 4 30.0] [edge_train 0.0 125.0 5 9 32.0] 560.0]]
    interp::glitches $edges 0.0 125.0 0.0 1250.0 30.0 32.0 2.0
} 1

test glitches-4 {an edge moved past the step by more than the tolerance counts, in both directions} {
    set late [concat [edge_train 0.0 125.0 0 4 30.0] [list [expr {5 * 125.0 + 36.5}]] [edge_train 0.0 125.0 6 9 32.0]]
    set early [concat [edge_train 0.0 125.0 0 4 30.0] [list [expr {5 * 125.0 + 27.5}]] [edge_train 0.0 125.0 6 9 32.0]]
    list [interp::glitches $late 0.0 125.0 0.0 1250.0 30.0 32.0 2.0] [interp::glitches $early 0.0 125.0 0.0 1250.0 30.0 32.0 2.0]
} {1 1}

test glitches-5 {an edge within the tolerance counts nothing} {
    set edges [concat [edge_train 0.0 125.0 0 4 30.0] [list [expr {5 * 125.0 + 33.5}]] [edge_train 0.0 125.0 6 9 32.0]]
    interp::glitches $edges 0.0 125.0 0.0 1250.0 30.0 32.0 2.0
} 0

test glitches-6 {the step across the wrap, up and down, counts nothing} {
    set up [concat [edge_train 0.0 125.0 0 4 123.5] [edge_train 0.0 125.0 6 10 0.5]]
    set down [concat [edge_train 0.0 125.0 0 4 0.5] [edge_train 0.0 125.0 4 8 123.5]]
    list [interp::glitches $up 0.0 125.0 0.0 1250.0 123.5 0.5 2.0] [interp::glitches $down 0.0 125.0 0.0 1000.0 0.5 123.5 2.0]
} {0 0}

test glitches-7 {an edge that jumps half a period counts} {
    set edges [concat [edge_train 0.0 125.0 0 4 30.0] [list [expr {5 * 125.0 + 92.0}]] [edge_train 0.0 125.0 6 9 32.0]]
    expr {[interp::glitches $edges 0.0 125.0 0.0 1250.0 30.0 32.0 2.0] >= 1}
} 1

test glitches-8 {an empty window is refused} -body {
    interp::glitches {} 0.0 125.0 100.0 100.0 30.0 32.0 2.0
} -returnCodes error -result {empty glitch window}

# TIME CONSTANT

test square_tau-1 {recovers the time constant of a first-order node} {
    set amplitude [expr {0.4 * tanh(125.0 / (4 * 30.0))}]
    close_to [interp::square_tau $amplitude 0.4 125.0] 30.0 1e-9
} 1

test square_tau-2 {a smaller amplitude means a slower node, not a faster one} {
    expr {[interp::square_tau 0.1 0.4 125.0] > [interp::square_tau 0.3 0.4 125.0]}
} 1

test square_tau-3 {an amplitude above the swing is refused} -body {
    interp::square_tau 0.5 0.4 125.0
} -returnCodes error -match glob -result {amplitude 0.5 must lie between*}

test square_tau-4 {a garbled swing is refused} -body {
    interp::square_tau 0.1 {} 125.0
} -returnCodes error -result {not a number: ''}

# CLOCK BUFFER THRESHOLD

proc sine {period duration step offset amplitude phase} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $duration} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * acos(-1) * $t / $period + $phase)}]
    }
    list $times $values
}

test amplitude-1 {half the peak-to-peak of a differential sine} {
    lassign [sine 125.0 500.0 0.25 0.5 0.03 0.0] times plus
    lassign [sine 125.0 500.0 0.25 0.5 -0.03 0.0] times minus
    close_to [interp::amplitude $times $plus $minus 100.0 350.0] 0.06 1e-4
} 1

test amplitude-2 {the window excludes a larger swing outside it} {
    lassign [sine 125.0 500.0 0.25 0.5 0.03 0.0] times plus
    set minus [lmap t $times {expr {$t < 250.0 ? 0.5 + 0.2 * sin(2 * acos(-1) * $t / 125.0) : 0.5}}]
    close_to [interp::amplitude $times $plus $minus 250.0 500.0] 0.03 1e-4
} 1

test amplitude-3 {a window with no samples is refused} -body {
    lassign [sine 125.0 500.0 0.25 0.5 0.03 0.0] times plus
    interp::amplitude $times $plus $plus 600.0 700.0
} -returnCodes error -match glob -result {fewer than two samples*}

test amplitude-4 {a missing input is refused} -body {
    lassign [sine 125.0 500.0 0.25 0.5 0.03 0.0] times plus
    interp::amplitude $times $plus {} 0.0 500.0
} -returnCodes error -match glob -result {waveform has * times but 0 values}

test full_toggles-1 {a full swing square wave toggles every cycle} {
    lassign [square 125.0 10.0 1300.0 0.25 8.0 0.7] times values
    interp::full_toggles $times $values 125.0 62.5 8 0.14 0.56
} 8

test full_toggles-2 {a cycle that stops short of the high level does not count} {
    lassign [square 125.0 10.0 1300.0 0.25 8.0 0.7] times values
    set values [lmap t $times v $values {expr {$t >= 500.0 && $t < 625.0 ? min($v, 0.5) : $v}}]
    interp::full_toggles $times $values 125.0 62.5 8 0.14 0.56
} 7

test full_toggles-3 {a skipped edge costs its cycle, wherever the window starts} {
    lassign [square 125.0 10.0 1300.0 0.25 8.0 0.7] times values
    set values [lmap t $times v $values {expr {$t >= 500.0 && $t < 625.0 ? 0.0 : $v}}]
    list [interp::full_toggles $times $values 125.0 62.5 8 0.14 0.56] [interp::full_toggles $times $values 125.0 0.0 8 0.14 0.56]
} {7 7}

test full_toggles-4 {a clock at twice the rate is not a toggle per cycle} {
    lassign [square 62.5 10.0 1300.0 0.25 4.0 0.7] times values
    interp::full_toggles $times $values 125.0 62.5 8 0.14 0.56
} 0

test full_toggles-7 {a missed cycle first or last in the window costs one either way} {
    lassign [square 125.0 10.0 1300.0 0.25 8.0 0.7] times values
    set first [lmap t $times v $values {expr {$t >= 130.0 && $t < 210.0 ? 0.0 : $v}}]
    set last [lmap t $times v $values {expr {$t >= 1005.0 && $t < 1085.0 ? 0.0 : $v}}]
    list [interp::full_toggles $times $first 125.0 62.5 8 0.14 0.56] [interp::full_toggles $times $last 125.0 62.5 8 0.14 0.56]
} {7 7}

test full_toggles-8 {a missing waveform is refused} -body {
    lassign [square 125.0 10.0 1300.0 0.25 8.0 0.7] times values
    interp::full_toggles $times {} 125.0 62.5 8 0.14 0.56
} -returnCodes error -match glob -result {waveform has * times but 0 values}

# Clock with linear 8 ps edges whose rising crossings are at the given times, high for half a period.
proc clock_at {edges period duration step} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $duration} {set t [expr {$t + $step}]} {
        set v 0.0
        foreach edge $edges {
            set x [expr {$t - $edge + 4.0}]
            if {$x < 0 || $x >= $period} {
                continue
            }
            if {$x < 8.0} {
                set v [expr {$x / 8.0}]
            } elseif {$x < $period / 2.0} {
                set v 1.0
            } elseif {$x < $period / 2.0 + 8.0} {
                set v [expr {1.0 - ($x - $period / 2.0) / 8.0}]
            }
        }
        lappend times $t
        lappend values [expr {0.7 * $v}]
    }
    list $times $values
}

test full_toggles-9 {edges that wander across the start's period boundaries still count once each} {
    set edges {}
    for {set n 0} {$n < 11} {incr n} {
        lappend edges [expr {14.0 + 125.0 * $n + ($n % 2 ? -0.2 : 0.2)}]
    }
    lassign [clock_at $edges 125.0 1400.0 0.25] times values
    interp::full_toggles $times $values 125.0 14.0 8 0.14 0.56
} 8

test full_toggles-5 {a window past the end of the waveform is refused} -body {
    lassign [square 125.0 10.0 1300.0 0.25 8.0 0.7] times values
    interp::full_toggles $times $values 125.0 500.0 8 0.14 0.56
} -returnCodes error -match glob -result {window * lies outside the waveform}

test full_toggles-6 {levels in the wrong order are refused} -body {
    lassign [square 125.0 10.0 1300.0 0.25 8.0 0.7] times values
    interp::full_toggles $times $values 125.0 62.5 8 0.56 0.14
} -returnCodes error -match glob -result {low level 0.56 is not below*}

proc above {threshold value} {
    expr {$value >= $threshold ? 1 : 0}
}

test bisect-1 {closes on a known threshold from above within one final interval} {
    set found [interp::bisect 0.0 1.0 8 {above 0.3}]
    list [expr {$found >= 0.3}] [expr {$found - 0.3 <= 1.0 / 256}]
} {1 1}

test bisect-2 {a threshold near the top is found as well as one near the bottom} {
    list [expr {abs([interp::bisect 0.0 1.0 10 {above 0.9}] - 0.9) < 1e-3}] \
        [expr {abs([interp::bisect 0.0 1.0 10 {above 0.05}] - 0.05) < 1e-3}]
} {1 1}

test bisect-3 {makes exactly the given number of trials} {
    set ::trials 0
    proc counted {value} {
        incr ::trials
        above 0.3 $value
    }
    interp::bisect 0.0 1.0 6 counted
    set ::trials
} 6

test bisect-4 {bounds in the wrong order are refused} -body {
    interp::bisect 1.0 0.0 8 {above 0.3}
} -returnCodes error -match glob -result {lower bound 1.0 is not below*}

test bisect-5 {a missing bound is refused} -body {
    interp::bisect {} 1.0 8 {above 0.3}
} -returnCodes error -result {bound is not a number: ''}

test bisect-6 {a test that answers neither pass nor fail is refused} -body {
    interp::bisect 0.0 1.0 8 {expr 0.5 +}
} -returnCodes error -match glob -result {test returned*}

# DUTY

# Trapezoid clock of the given period whose 50 % points are high apart, with linear edges.
proc pulse {period delay high edge duration step} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $duration} {set t [expr {$t + $step}]} {
        set x [interp::wrap [expr {$t - $delay}] $period]
        if {$x < $edge} {
            set v [expr {$x / $edge}]
        } elseif {$x < $high} {
            set v 1.0
        } elseif {$x < $high + $edge} {
            set v [expr {1.0 - ($x - $high) / $edge}]
        } else {
            set v 0.0
        }
        lappend times $t
        lappend values [expr {0.7 * $v}]
    }
    list $times $values
}

test duty-1 {a clock high for 40 % of its period} {
    lassign [pulse 125.0 10.0 50.0 8.0 1300.0 0.25] times values
    close_to [interp::duty $times $values 0.35 100.0 1200.0] 0.4 1e-6
} 1

test duty-2 {high and low swapped reads the complement} {
    lassign [pulse 125.0 10.0 50.0 8.0 1300.0 0.25] times values
    set inverted [lmap v $values {expr {0.7 - $v}}]
    close_to [interp::duty $times $inverted 0.35 100.0 1200.0] 0.6 1e-6
} 1

test duty-3 {a window holding less than one whole cycle is refused} -body {
    lassign [pulse 125.0 10.0 50.0 8.0 1300.0 0.25] times values
    interp::duty $times $values 0.35 100.0 150.0
} -returnCodes error -match glob -result {no whole cycle*}

test duty-5 {a missing waveform is refused} -body {
    interp::duty {} {} 0.35 0.0 2.0
} -returnCodes error -result {waveform has fewer than two samples}

test duty-4 {a garbled waveform is refused} -body {
    interp::duty {0 1 2} {0 x 1} 0.35 0.0 2.0
} -returnCodes error -match glob -result {waveform sample is not a number*}

cleanupTests
