package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib trim.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches lib mismatch.tcl]

# A slicer whose count of ones at vref is given for every code.
proc run_search {count_of} {
    set state [trim::start]
    set trials {}
    while {![dict get $state done]} {
        set code [dict get $state trial]
        lappend trials $code
        set state [trim::advance $state [{*}$count_of $code]]
    }
    return [list [dict get $state code] [dict get $state flagged] $trials]
}

# Threshold between codes: all ones below it, all zeros from it on.
proc step_at {edge code} {
    expr {$code < $edge ? 64 : 0}
}

proc table {counts code} {
    if {[dict exists $counts $code]} { return [dict get $counts $code] }
    expr {$code < 40 ? 64 : 0}
}

# SEARCH
test search-1 {ones fall with the code: the bits follow the RTL} {
    run_search {step_at 37}
} {36 0 {32 48 40 36 38 37 37}}

test search-2 {a clean step ties at c + 1, which keeps c} {
    lindex [run_search {step_at 20}] 0
} 19

test search-3 {c + 1 nearer half is kept} {
    run_search {table {39 40 40 30}}
} {40 0 {32 48 40 36 38 39 40}}

test search-4 {c nearer half is kept, in the other order} {
    run_search {table {39 34 40 10}}
} {39 0 {32 48 40 36 38 39 40}}

test search-5 {exactly half clears the bit but wins the extra trial} {
    run_search {table {39 32}}
} {39 0 {32 48 40 36 38 39 39}}

test search-6 {all ones ends flagged at 63 with no extra trial} {
    run_search {step_at 99}
} {63 1 {32 48 56 60 62 63}}

test search-7 {all zeros ends flagged at 0 with no extra trial} {
    run_search {step_at 0}
} {0 1 {32 16 8 4 2 1}}

test search-8 {a slicer of the other polarity runs to code 0 and is flagged} {
    lrange [run_search {apply {{code} { expr {$code >= 37 ? 64 : 0} }}}] 0 1
} {0 1}

test search-9 {a count above 64 fails} -body {
    trim::advance [trim::start] 65
} -returnCodes error -match glob -result {*not between 0 and 64*}

test search-10 {a garbled count fails} -body {
    trim::advance [trim::start] x
} -returnCodes error -match glob -result {*not between*}

test search-11 {no trial after the end} -body {
    set state [trim::start]
    foreach ones {0 0 0 0 0 0} { set state [trim::advance $state $ones] }
    trim::advance $state 0
} -returnCodes error -match glob -result {*already done*}

# NOISY COUNT
# Draws of plus and minus one, two and three sigma, then zeros.
proc ladder {} {
    concat {-3 -2 -1 1 2 3} [lrepeat 58 0.0]
}

test ones-1 {threshold 1.5 mV above vref: only the 2 and 3 sigma draws at 1 mV read one} {
    trim::ones 1.5e-3 1e-3 [ladder]
} 2

test ones-2 {the same threshold below vref: every draw but -2 and -3 sigma reads one} {
    trim::ones -1.5e-3 1e-3 [ladder]
} 62

test ones-3 {twice the sigma lifts the 1 sigma draw over the threshold too} {
    trim::ones 1.5e-3 2e-3 [ladder]
} 3

test ones-4 {a draw exactly at the threshold reads zero} {
    trim::ones 0.0 1e-3 [ladder]
} 3

test ones-5 {1 mV rms over 64 x 200 draws: a fraction near 0.159 above 1 mV} {
    set ones 0
    for {set seed 0} {$seed < 200} {incr seed} {
        incr ones [trim::ones 1e-3 1e-3 [mismatch::normals [expr {9100 + $seed}] 64]]
    }
    set fraction [expr {$ones / 12800.0}]
    list [expr {$fraction > 0.145 && $fraction < 0.173}] [expr {abs([trim::ones 0.0 1e-3 [mismatch::normals 9100 64]] - 32) < 16}]
} {1 1}

test ones-6 {a short list of draws fails} -body {
    trim::ones 0.0 1e-3 {0.1 0.2}
} -returnCodes error -match glob -result {*2 noise draws, not 64*}

test ones-7 {a garbled draw fails} -body {
    trim::ones 0.0 1e-3 [lreplace [ladder] 10 10 zero]
} -returnCodes error -match glob -result {*'zero' is not a number*}

test ones-8 {a missing threshold fails} -body {
    trim::ones {} 1e-3 [ladder]
} -returnCodes error -match glob -result {*threshold '' is not a number*}

test ones-9 {a zero sigma fails} -body {
    trim::ones 0.0 0 [ladder]
} -returnCodes error -match glob -result {*not a positive number*}


# GRID BRACKET
proc record_all {bracket pairs} {
    foreach {index decision} $pairs {
        set bracket [trim::bracket_record $bracket $index $decision]
    }
    return $bracket
}

test bracket-grid-1 {an empty bracket starts at vref} {
    trim::bracket_next [trim::bracket_start] 8 700
} 0

test bracket-grid-2 {a 0 at vref reaches up by the first step, then doubles} {
    set bracket [record_all [trim::bracket_start] {0 0}]
    set first [trim::bracket_next $bracket 8 700]
    list $first [trim::bracket_next [record_all $bracket {8 0}] 8 700]
} {8 24}

test bracket-grid-3 {a 1 at vref reaches down the same way} {
    set bracket [record_all [trim::bracket_start] {0 1}]
    list [trim::bracket_next $bracket 8 700] [trim::bracket_next [record_all $bracket {-8 1}] 8 700]
} {-8 -24}

test bracket-grid-4 {the reach stops at the limit, then the bracket is below or above} {
    list [trim::bracket_next [record_all [trim::bracket_start] {-600 1}] 8 700] \
        [trim::bracket_next [record_all [trim::bracket_start] {-700 1}] 8 700] \
        [trim::bracket_next [record_all [trim::bracket_start] {700 0}] 8 700]
} {-700 below above}

test bracket-grid-5 {a closed bracket bisects, rounding down} {
    trim::bracket_next [record_all [trim::bracket_start] {0 0 7 1}] 8 700
} 3

test bracket-grid-6 {a finished bracket gives its midpoint in volts} {
    set bracket [record_all [trim::bracket_start] {3 0 4 1}]
    list [trim::bracket_done $bracket] [format %.5f [trim::bracket_threshold $bracket 0.5e-3]]
} {1 0.00175}

test bracket-grid-7 {the same below vref} {
    format %.5f [trim::bracket_threshold [record_all [trim::bracket_start] {-5 0 -4 1}] 0.5e-3]
} -0.00225

test bracket-grid-8 {an open bracket has no threshold} -body {
    trim::bracket_threshold [record_all [trim::bracket_start] {3 0 6 1}] 0.5e-3
} -returnCodes error -match glob -result {*still open*}

test bracket-grid-9 {a 1 below a 0 fails} -body {
    record_all [trim::bracket_start] {5 0 3 1}
} -returnCodes error -match glob -result {*a 1 at level 3 below a 0 at level 5*}

test bracket-grid-10 {the same two decisions in the other order fail too} -body {
    record_all [trim::bracket_start] {3 1 5 0}
} -returnCodes error -match glob -result {*a 0 at level 5 above a 1 at level 3*}

test bracket-grid-11 {a garbled decision fails} -body {
    trim::bracket_record [trim::bracket_start] 2 x
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test bracket-grid-12 {a garbled level fails} -body {
    trim::bracket_record [trim::bracket_start] 2.5 1
} -returnCodes error -match glob -result {*not an integer*}

# COUNTS FROM A BRACKET
test count-1 {threshold 1.25 mV above vref: the 2 and 3 sigma draws read one} {
    trim::bracket_count [record_all [trim::bracket_start] {2 0 3 1}] 0.5e-3 4e-3 1e-3 [ladder]
} 2

test count-2 {threshold 1.25 mV below vref: all but the -2 and -3 sigma draws} {
    trim::bracket_count [record_all [trim::bracket_start] {-3 0 -2 1}] 0.5e-3 4e-3 1e-3 [ladder]
} 62

test count-3 {a 1 at -4 mV gives all ones with the bracket still open} {
    trim::bracket_count [record_all [trim::bracket_start] {-8 1}] 0.5e-3 4e-3 1e-3 [ladder]
} 64

test count-4 {a 0 at +4 mV gives none} {
    trim::bracket_count [record_all [trim::bracket_start] {8 0}] 0.5e-3 4e-3 1e-3 [ladder]
} 0

test count-5 {an open bracket with a draw inside has no count yet} {
    trim::bracket_count [record_all [trim::bracket_start] {0 0 4 1}] 0.5e-3 4e-3 1e-3 [ladder]
} {}

test count-6 {an open bracket with no draw inside has its count} {
    trim::bracket_count [record_all [trim::bracket_start] {0 0 2 1}] 0.5e-3 4e-3 1e-3 [ladder]
} 3

test keep-1 {draws at +0.6 sigma: the bit needs a 1 at +0.5 mV} {
    trim::keep_index 0.5e-3 4e-3 1e-3 [lrepeat 64 0.6]
} 1

test keep-2 {draws at -0.6 sigma: a 1 at -0.5 mV} {
    trim::keep_index 0.5e-3 4e-3 1e-3 [lrepeat 64 -0.6]
} -1

test keep-3 {for every last 0 the decision at the keep level gives the count's bit} {
    set draws [mismatch::normals 9100 64]
    set index [trim::keep_index 0.5e-3 4e-3 1e-3 $draws]
    set wrong 0
    for {set last -12} {$last <= 12} {incr last} {
        set bracket [record_all [trim::bracket_start] [list $last 0 [expr {$last + 1}] 1]]
        set keep [expr {[trim::bracket_count $bracket 0.5e-3 4e-3 1e-3 $draws] > 32}]
        if {$keep != ($index > $last)} { incr wrong }
    }
    set wrong
} 0

# CALIBRATION AGREEMENT
test cal-1 {kept code reads as the search, below 1 and above 0} {
    list [trim::cal_disagreements 1 1 1 0] [trim::cal_disagreements 0 1 0 0]
} {0 0}

test cal-2 {a kept code against the search} {
    list [trim::cal_disagreements 0 1 1 0] [trim::cal_disagreements 1 1 0 0]
} {1 1}

test cal-3 {neighbours swapped count twice} {
    trim::cal_disagreements 1 0 1 1
} 2

test cal-4 {a split count at the kept code disagrees} {
    trim::cal_disagreements 1 1 {1 0} 0
} 1

test cal-5 {no code below 0 or above 63} {
    list [trim::cal_disagreements 0 none 0 0] [trim::cal_disagreements 1 1 1 none]
} {0 0}

test cal-6 {the kept code cannot be missing} -body {
    trim::cal_disagreements 1 1 none 0
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test cal-7 {an empty list of decisions fails} -body {
    trim::cal_disagreements 1 {} 1 0
} -returnCodes error -match glob -result {*no calibration decisions at the below code*}

test cal-8 {a garbled search decision fails} -body {
    trim::cal_disagreements x 1 1 0
} -returnCodes error -match glob -result {*search decision 'x'*}

cleanupTests
