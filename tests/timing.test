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

test timing-4b {lag survives pattern-dependent delay of a few ps} {
    set first {}
    set second {}
    set index 0
    foreach base {0 1 3 4 6 8 9 11 12 14 16 17 19 20 22 24} {
        lappend first [expr {$base * 62.5e-12}]
        # ISI moves alternate crossings by +-6 ps
        lappend second [expr {$base * 62.5e-12 + 70e-12 + ($index % 2 ? 6e-12 : -6e-12)}]
        incr index
    }
    format %.1f [expr {[timing::pair_lag $first $second] * 1e12}]
} 70.0

test timing-5 {lag fails when nothing lines up} -body {
    timing::pair_lag {0 10e-12 30e-12 35e-12 70e-12} {3e-12 50e-12 51e-12 90e-12 200e-12 201e-12 300e-12 400e-12 401e-12 500e-12 777e-12}
} -returnCodes error -match glob -result {*no lag*}

test timing-6 {the code nearest the eye centre wins, in either order} {
    set rows {{0 10 0 72.5} {1 31.5 0 94} {2 50 0 112.5}}
    list [lindex [timing::place_code $rows 0 62.5] 0] [lindex [timing::place_code [lreverse $rows] 0 62.5] 0]
} {1 1}

test timing-7 {placement wraps round the UI} {
    set rows {{7 60 0 122.5} {8 1 0 63.5} {9 20 0 82.5}}
    # crossings at 30 put the centre at 61.25, nearer 60 than 1
    lindex [timing::place_code $rows 30 62.5] 0
} 7

test timing-8 {D1 late by 6 ps pulls the choice early by half of it} {
    # target 31.25: code 3 has D0 at 31.25 but D1 at 37.25 (mean 34.25);
    # code 2 has D0 at 28.25 and D1 at 34.25, a mean of 31.25
    set rows {{2 28.25 0 96.75} {3 31.25 0 99.75}}
    lindex [timing::place_code $rows 0 62.5] 0
} 2

test timing-9 {absolute delays unwrap D0 over the codes} {
    # receiver 90 and tap 100 after the edge; D0 90, 120 and 140 after the
    # tap; E0, D1 and E1 30, 68 and 94 after D0
    set table {{0 69 99 12 38 94 104} {1 99 4 42 68 94 104} {2 119 24 62 88 94 104}}
    lmap row [timing::absolute_delays $table 4 125] { lmap value $row { format %.1f $value } }
} {{0.0 190.0 220.0 258.0 284.0} {1.0 220.0 250.0 288.0 314.0} {2.0 240.0 270.0 308.0 334.0}}

test timing-10 {a tap more than a period after the edge keeps its whole period} {
    # receiver 100 after the edge, tap 50 after the receiver (150 in all),
    # D0 70 after the tap: 220 after the edge, not 95
    set table {{0 99 0 0 0 104 29}}
    format %.1f [lindex [timing::absolute_delays $table 4 125] 0 1]
} 220.0

test timing-11 {D0 more than a period after the receiver counts from the tap} {
    # receiver 100 after the edge, tap 60 after the receiver, D0 90 after the
    # tap: 250 after the edge
    set table {{0 4 0 0 0 104 39}}
    format %.1f [lindex [timing::absolute_delays $table 4 125] 0 1]
} 250.0

test timing-17 {a chain of hops each under a period adds up past two periods} {
    # receiver 100 after the edge, then three hops of 90 ps to the tap (370),
    # D0 20 after the tap: 390 after the edge
    set table {{0 19 0 0 0 104 69 34 124}}
    format %.1f [lindex [timing::absolute_delays $table 4 125] 0 1]
} 390.0

test timing-12 {a row without the tap time fails} -body {
    timing::absolute_delays {{0 69 99 12 38 94}} 4 125
} -returnCodes error -match glob -result {*no receiver and tap*}

test timing-13 {rise and fall skew: late rising crossings read positive} {
    format %.2f [timing::rise_fall_skew {13 75.5 138} {10 72.5 135} 62.5]
} 3.00

test timing-14 {rise and fall skew: early rising crossings read negative} {
    format %.2f [timing::rise_fall_skew {10 72.5 135} {14 76.5 139} 62.5]
} -4.00

test timing-15 {rise and fall skew across the period boundary} {
    # rising 1 ps into the UI, falling 2 ps before its end: 3 ps late, not 59.5 early
    format %.2f [timing::rise_fall_skew {1 63.5 126} {60.5 123 185.5} 62.5]
} 3.00

test timing-16 {rise and fall skew needs crossings of both directions} -body {
    timing::rise_fall_skew {1 63.5} {} 62.5
} -returnCodes error -match glob -result {*two crossings*}


test timing-fill-1 {codes between measured ones lie on the line} {
    set rows [timing::fill_codes {{0 10.0 20.0} {4 18.0 12.0} {5 19.0 11.0}} 125]
    lmap row $rows { lmap value $row { format %.1f $value } }
} {{0.0 10.0 20.0} {1.0 12.0 18.0} {2.0 14.0 16.0} {3.0 16.0 14.0} {4.0 18.0 12.0} {5.0 19.0 11.0}}

test timing-fill-2 {the line crosses the wrap the short way} {
    set rows [timing::fill_codes {{2 123.0} {4 3.0}} 125]
    format %.1f [lindex $rows 1 1]
} 0.5

test timing-fill-3 {codes out of order fail} -body {
    timing::fill_codes {{4 1.0} {2 2.0}} 125
} -returnCodes error -match glob -result {*follows code 4*}

test timing-fill-4 {a row without times fails} -body {
    timing::fill_codes {{0 1.0} {x}} 125
} -returnCodes error -match glob -result {*no code and times*}

test timing-fill-5 {rows of unequal length fail} -body {
    timing::fill_codes {{0 1.0 2.0} {2 3.0}} 125
} -returnCodes error -match glob -result {*differ in length*}

test timing-edge-1 {edge placement moves with the shift, in either order} {
    # E moves 2 a code; E1 is half a period after E0
    set rows {}
    for {set code 0} {$code < 6} {incr code} {
        set e0 [expr {31.25 + 2 * $code}]
        lappend rows [list $code 0 $e0 0 [expr {$e0 + 62.5}]]
    }
    list [timing::place_edge_code $rows 0 4.1 62.5] [timing::place_edge_code [lreverse $rows] 0 4.1 62.5] \
        [timing::place_edge_code $rows 3 -2.2 62.5]
} {2 2 2}

test timing-edge-2 {edge placement wraps round the UI} {
    set rows {{5 0 61.5 0 124.0} {6 0 1.5 0 64.0} {7 0 3.5 0 66.0}}
    timing::place_edge_code $rows 5 2.0 62.5
} 6

test timing-edge-3 {a code missing from the table fails} -body {
    timing::place_edge_code {{0 0 31 0 93.5}} 4 0 62.5
} -returnCodes error -match glob -result {*code 4 is not in the table*}

test timing-edge-4 {a row without E1 fails} -body {
    timing::place_edge_code {{0 0 31 0}} 0 0 62.5
} -returnCodes error -match glob -result {*no E1 time*}

cleanupTests
