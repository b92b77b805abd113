package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib slack.tcl]

# FLOP REQUIREMENT
test slack-1 {requirement where clock-to-q pushes out by more than 10 %} {
    slack::requirement {0 2 4 6 8 10} {{} {} 30 23 21 20}
} 8

test slack-2 {requirement does not depend on the order of the sweep} {
    slack::requirement {10 8 6 4 2 0} {20 21 23 30 {} {}}
} 8

test slack-3 {a failed capture ends the passing range even if smaller offsets pass} {
    slack::requirement {-4 -2 0 2 4 6} {20 20 {} 20 20 20}
} 2

test slack-4 {negative requirement, as a hold time can be} {
    slack::requirement {-6 -4 -2 0 2} {{} 40 24 22 22}
} -2

test slack-5 {a sweep that never fails gives no requirement} -body {
    slack::requirement {0 2 4} {20 20 20}
} -returnCodes error -match glob -result {*does not reach*}

test slack-6 {a flop that fails at the largest offset is an error} -body {
    slack::requirement {0 2 4} {20 20 {}}
} -returnCodes error -match glob -result {*failed even at the largest*}

test slack-7 {unequal lists are an error} -body {
    slack::requirement {0 2 4} {20 20}
} -returnCodes error -match glob -result {*3 offsets but 2 delays*}

test slack-8 {empty input is an error} -body {
    slack::requirement {} {}
} -returnCodes error -match glob -result {*0 offsets*}

test slack-9 {a garbled delay is an error} -body {
    slack::requirement {0 2 4} {20 x 20}
} -returnCodes error -match glob -result {*not a number*}

# SETUP AND HOLD AT SAMPLING EDGES
test slack-10 {setup and hold of a known pattern} {
    slack::window {10 130 260} {100 225}
} {90 30}

test slack-11 {the smallest of each, in either order of the lists} {
    list [slack::window {260 130 10} {225 100}] [slack::window {10 130 260} {225 100}]
} {{90 30} {90 30}}

test slack-12 {setup and hold are not swapped} {
    slack::window {0 170} {150}
} {150 20}

test slack-13 {an edge with a transition on one side counts on that side only} {
    slack::window {50 300} {100 400}
} {50 200}

test slack-14 {no transitions is an error} -body {
    slack::window {} {100}
} -returnCodes error -match glob -result {*no data transitions*}

test slack-15 {no sampling edges is an error} -body {
    slack::window {100} {}
} -returnCodes error -match glob -result {*no sampling edges*}

test slack-16 {transitions on one side of every edge only are an error} -body {
    slack::window {300 400} {100 200}
} -returnCodes error -match glob -result {*do not straddle*}

cleanupTests
