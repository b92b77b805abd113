package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib window.tcl]

proc case {name} {
    return [file join $::here cases window $name]
}

# SDC BUDGET
test window-1 {both lines of the budget are read} {
    window::sdc_budget [case budget.sdc]
} {earliest 20.0 latest 400.0}

test window-2 {a trailing comment after the value is allowed} {
    window::sdc_budget [case other.sdc]
} {earliest 20.0 latest 410.0}

test window-3 {a missing line fails} -body {
    window::sdc_budget [case missing.sdc]
} -returnCodes error -match glob -result {*no line sets tx_word_latest_ps*}

test window-4 {a garbled value fails} -body {
    window::sdc_budget [case garbled.sdc]
} -returnCodes error -match glob -result {*does not set tx_word_latest_ps to a number*}

test window-5 {a value set twice fails} -body {
    window::sdc_budget [case twice.sdc]
} -returnCodes error -match glob -result {*set 2 times*}

test window-6 {a reversed budget fails} -body {
    window::sdc_budget [case reversed.sdc]
} -returnCodes error -match glob -result {*an empty window*}

test window-7 {a longer name is not the budget's} -body {
    window::sdc_budget [case prefix.sdc]
} -returnCodes error -match glob -result {*no line sets tx_word_earliest_ps*}

test window-8 {a missing file fails} -body {
    window::sdc_budget [case none.sdc]
} -returnCodes error -match glob -result {*cannot read*}

test window-9 {equal budgets pass} {
    window::same_budget {earliest 20.0 latest 400.0} {earliest 20.0 latest 400.0}
} {}

test window-10 {budgets that differ fail, in either order} {
    list [catch {window::same_budget [window::sdc_budget [case budget.sdc]] [window::sdc_budget [case other.sdc]]} one] $one \
        [catch {window::same_budget [window::sdc_budget [case other.sdc]] [window::sdc_budget [case budget.sdc]]}]
} {1 {window: the SDCs differ on tx_word's latest change (400.0 and 410.0 ps)} 1}

# STAIRCASE AND SPAN
test window-11 {a staircase runs either way and keeps both ends} {
    list [window::staircase 4 -2 2] [window::staircase 470 473 1]
} {{4 2 0 -2} {470 471 472 473}}

test window-12 {the span ends at the first failure} {
    window::span {10 8 6 4 2} {1 1 1 0 0}
} {6 4}

test window-13 {a pass beyond a hole does not count} {
    window::span {10 8 6 4 2 0} {1 1 0 1 1 0}
} {8 6}

test window-14 {a staircase that fails at once or never} {
    list [window::span {10 8} {0 0}] [window::span {10 8} {1 1}]
} {{{} 10} {8 {}}}

test window-15 {unequal lists and results other than 0 or 1 fail} {
    list [catch {window::span {10 8} {1}}] [catch {window::span {10 8} {1 x}}]
} {1 1}

# SEARCH
# A synthetic serialiser: a change passes inside [early, late] and fails
# outside it. Flip staircases may reach further out than PRBS words, by the
# early and late reach, as a single word can miss the worse of its bits. A
# hole fails the offsets listed in it. Every call is logged.
proc synthetic {early late reach hole segments} {
    lappend ::calls $segments
    lassign $reach earlyReach lateReach
    set results {}
    foreach segment $segments {
        lassign $segment kind offsets pattern
        set flip [expr {$pattern eq "flip"}]
        lappend results [lmap offset $offsets {
            expr {$offset >= $early - $flip * $earlyReach && $offset <= $late + $flip * $lateReach && $offset ni $hole}
        }]
    }
    return $results
}

proc search {early late {reach {0 0}} {hole {}} {earlyRange {6 -8}} {lateRange {474 496}}} {
    set ::calls {}
    set found [window::search [list synthetic $early $late $reach $hole] 250 $earlyRange $lateRange 1 2 64]
    return [lmap key {early early_fail late late_fail resolution runs early_run late_run} { dict get $found $key }]
}

test window-16 {a known window is recovered two steps inside its last passes} {
    search 0.4 487.6
} {3 0 485 488 3 2 2 2}

test window-17 {the early and late edges are not swapped} {
    lassign [search -5 480] early - late
    list [expr {$early < 0}] [expr {$late > 400}] [expr {$early > -5}] [expr {$late < 480}]
} {1 1 1 1}

test window-18 {the confirming run holds each edge for 64 PRBS words} {
    search 0 488
    lmap segment [lindex $::calls end] {
        list [lindex $segment 0] [lsort -unique [lindex $segment 1]] [llength [lindex $segment 1]] [lindex $segment 2]
    }
} {{nominal 250 3 prbs} {early 2 64 prbs} {nominal 250 2 prbs} {late 486 64 prbs} {nominal 250 2 prbs}}

test window-19 {a hole inside the staircase ends the window there} {
    search 0 488 {0 0} {4}
} {7 4 486 489 3 2 2 2}

test window-20 {an edge beyond a staircase moves it outwards} {
    search -20 488
} {-18 -21 486 489 3 3 3 3}

test window-21 {a staircase that fails at once moves inwards} {
    search 12 488
} {14 11 486 489 3 3 3 3}

test window-22 {an edge that PRBS words miss moves inwards, and only that side runs again} {
    list [search 0 488 {3 0}] [lmap segment [lindex $::calls end] { lindex $segment 0 }]
} {{0 -1 486 489 3 3 3 2} {nominal early nominal}}

test window-23 {both sides that PRBS words miss run again together} {
    search 0 488 {3 3}
} {0 -1 488 489 1 3 3 3}

test window-24 {words failing at the nominal offset fail the search} -body {
    search 260 488
} -returnCodes error -match glob -result {*words fail at the nominal offset 250*}

test window-25 {a staircase that starts beyond the nominal offset fails} -body {
    search 0 488 {0 0} {} {260 -10}
} -returnCodes error -match glob -result {*starts at 260, beyond the nominal offset 250*}

test window-26 {a probe that drops results fails the search} -body {
    window::search {apply {{segments} { return {{1 1}} }}} 250 {6 -8} {474 496} 1 2 64
} -returnCodes error -match glob -result {*1 results for 5 segments*}

test window-27 {an edge that never holds for 64 words fails the search} -body {
    window::search {apply {{segments} {
        lmap segment $segments { lassign $segment kind offsets pattern
            lmap offset $offsets { expr {$kind eq "nominal" || ($kind eq "late" ? $offset < 490
                : ($pattern eq "flip" ? $offset >= -5 : $offset > 20))} } }
    }}} 250 {6 -8} {474 496} 1 2 64
} -returnCodes error -match glob -result {*did not hold for 64 words in 3 confirming runs*}

# MARGINS
test window-28 {margins of a known window} {
    window::margins {earliest 20.0 latest 400.0} -30.0 445.0
} {early 50.0 late 45.0 worst 45.0}

test window-29 {the smaller margin is taken whichever side it is on} {
    list [dict get [window::margins {earliest 20.0 latest 400.0} 15.0 460.0] worst] \
        [dict get [window::margins {earliest 20.0 latest 400.0} -40.0 405.0] worst]
} {5.0 5.0}

test window-30 {a window that misses the budget gives negative margins} {
    window::margins {earliest 20.0 latest 400.0} 25.0 390.0
} {early -5.0 late -10.0 worst -10.0}

test window-31 {a reversed window fails} -body {
    window::margins {earliest 20.0 latest 400.0} 445.0 -30.0
} -returnCodes error -match glob -result {*empty or reversed*}

# CHANGES AFTER THEIR CLOCK EDGE
test window-32 {each change is counted from the edge before it} {
    lmap offset [window::after_edges {0 500e-12 1000e-12} {120e-12 610e-12 1390e-12} 500e-12] {
        format %.1f [expr {$offset * 1e12}]
    }
} {120.0 110.0 390.0}

test window-33 {a change before the first edge is passed over} {
    llength [window::after_edges {100e-12 600e-12} {50e-12 400e-12} 500e-12]
} 1

test window-34 {a change a period or more after its edge fails} -body {
    window::after_edges {0 500e-12} {1010e-12} 500e-12
} -returnCodes error -match glob -result {*510.0 ps after the last clock edge*}

test window-35 {edges out of order fail} -body {
    window::after_edges {500e-12 0} {120e-12} 500e-12
} -returnCodes error -match glob -result {*not in time order*}

test window-36 {a garbled time fails} -body {
    window::after_edges {0 500e-12} {12x} 500e-12
} -returnCodes error -match glob -result {*'12x' is not a time*}

cleanupTests
