package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib timing.tcl]

test timing-1 {circular mean of times either side of the wrap} {
    format %.2f [timing::circular_mean {1 124 3} 125]
} 1.00

test timing-2 {circular mean away from the wrap} {
    format %.3f [timing::circular_mean {30 32 31} 125]
} 31.000

test timing-3 {wrap of a negative time} {
    timing::wrap -10 125
} 115.0

test timing-4 {lag of a shifted periodic pattern} {
    set first {}
    set second {}
    foreach base {0 1 3 4 6 8 9 11 12 14} {
        lappend first [expr {$base * 10.0}]
    }
    # the second list starts two crossings early and lags by 47
    foreach time [concat {-13 -3} $first] {
        lappend second [expr {$time + 47.0}]
    }
    format %.1f [timing::pair_lag $first $second]
} 47.0

test timing-5 {lag fails when nothing lines up} -body {
    timing::pair_lag {0 10 30 35 70} {3 50 51 90 200 201 300 400 401 500 777}
} -returnCodes error -match glob -result {*no lag*}

test timing-6 {the code nearest the eye centre wins, in either order} {
    set rows {{0 10 0 0 0 0} {1 31.5 0 0 0 0} {2 50 0 0 0 0}}
    list [lindex [timing::place_code $rows 0 62.5] 0] [lindex [timing::place_code [lreverse $rows] 0 62.5] 0]
} {1 1}

test timing-7 {placement wraps round the UI} {
    set rows {{7 60 0 0 0 0} {8 1 0 0 0 0} {9 20 0 0 0 0}}
    # crossings at 30 put the centre at 61.25, nearer 60 than 1
    lindex [timing::place_code $rows 30 62.5] 0
} 7

test timing-8 {placement keeps a late edge late} {
    set rows {{3 33 0 0 0 0} {4 29 0 0 0 0}}
    # the centre is at 31.25; 33 misses by 1.75 and 29 by 2.25
    lindex [timing::place_code $rows 0 62.5] 0
} 3

cleanupTests
