package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib rxdig_measure.tcl]

# CLOCK PHASE
test rxdig-1 {phase of a clock 37.5 ps after start} {
    format %.2f [rxdig::phase {412.5 537.4 662.6 787.5} 250 125]
} 37.50

test rxdig-2 {phase that straddles the period boundary comes back whole} {
    format %.2f [rxdig::phase {374.6 500.2 624.6 750.2} 250 125]
} 124.90

test rxdig-3 {phase of edges before start} {
    format %.2f [rxdig::phase {120 245} 250 125]
} 120.00

test rxdig-4 {a clock that has not settled fails} -body {
    rxdig::phase {400 525 652 775} 250 125
} -returnCodes error -match glob -result {*off the clock's phase*}

test rxdig-5 {one edge is too few} -body {
    rxdig::phase {400} 250 125
} -returnCodes error -match glob -result {*too few*}

test rxdig-6 {a garbled edge fails} -body {
    rxdig::phase {400 x 650} 250 125
} -returnCodes error -match glob -result {*'x' is not a number*}

# SKEW
test rxdig-7 {a late edge gives a positive skew, an early one a negative} {
    lmap skew [rxdig::skews {100 225 350} {106.5 223 350.25} 125] { format %.2f $skew }
} {6.50 -2.00 0.25}

test rxdig-8 {the pairing follows the nearest reference in either order} {
    lmap skew [rxdig::skews {350 100 225} {223 106.5} 125] { format %.2f $skew }
} {-2.00 6.50}

test rxdig-9 {an edge with no reference within a quarter period fails} -body {
    rxdig::skews {100 225} {100 290} 125
} -returnCodes error -match glob -result {*no reference edge*290.0*}

test rxdig-10 {no edges fail} -body {
    rxdig::skews {100 225} {} 125
} -returnCodes error -match glob -result {*0 edges*}

test rxdig-11 {a garbled reference fails} -body {
    rxdig::skews {100 {}} {100} 125
} -returnCodes error -match glob -result {*not a number*}

# LARGEST DEPARTURE
test rxdig-12 {largest departure keeps its sign} {
    list [rxdig::largest {0.2 -0.7 0.5}] [rxdig::largest {-0.2 0.7 -0.5}]
} {-0.7 0.7}

test rxdig-13 {mean of skews} {
    format %.3f [rxdig::mean {6.5 -2 0.25}]
} 1.583

test rxdig-14 {no values to judge fail} -body {
    rxdig::largest {}
} -returnCodes error -match glob -result {*no values*}

cleanupTests
