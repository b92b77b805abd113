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

cleanupTests
