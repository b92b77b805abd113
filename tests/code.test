package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib code.tcl]

proc changed {a b} {
    set count 0
    foreach x $a y $b { if {$x != $y} { incr count } }
    return $count
}

test code-1 {quadrant starts} {
    list [code::lines 0] [code::lines 16] [code::lines 32] [code::lines 48]
} [list [concat [lrepeat 16 0] 0 0] [concat [lrepeat 16 1] 1 0] [concat [lrepeat 16 0] 1 1] [concat [lrepeat 16 1] 0 1]]

test code-2 {code 5 sets five lines} {
    code::lines 5
} [concat [lrepeat 5 1] [lrepeat 11 0] 0 0]

test code-3 {code 31 leaves one line on the Q side} {
    lrange [code::lines 31] 0 15
} [concat 1 [lrepeat 15 0]]

test code-4 {one therm line per step inside a quadrant, and a sign with the line at a boundary} {
    set moves {}
    for {set code 0} {$code < 64} {incr code} {
        set next [expr {($code + 1) % 64}]
        set therm [changed [lrange [code::lines $code] 0 15] [lrange [code::lines $next] 0 15]]
        set signs [changed [lrange [code::lines $code] 16 17] [lrange [code::lines $next] 16 17]]
        lappend moves [list $therm $signs]
    }
    lsort -unique $moves
} {{1 0} {1 1}}

test code-5 {out of range fails} -body {
    code::lines 64
} -returnCodes error -match glob -result {*not a code*}

test code-6 {a word fails} -body {
    code::lines five
} -returnCodes error -match glob -result {*not a code*}

cleanupTests
