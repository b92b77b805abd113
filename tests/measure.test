package require tcltest
namespace import ::tcltest::*
set lib [file join [file dirname [file normalize [info script]]] .. benches lib]
source [file join $lib wave.tcl]
source [file join $lib prbs.tcl]
source [file join $lib measure.tcl]
source [file join $lib timing.tcl]

# NRZ WITH LINEAR EDGES
# Each bit starts at n*ui + shift(n), where shift alternates +jitter and
# -jitter on successive transitions; levels low and high.
proc nrz {bits ui rise low high jitter step} {
    set times {}
    set values {}
    set edges {}
    set last [lindex $bits 0]
    set sign 1
    for {set n 1} {$n < [llength $bits]} {incr n} {
        set bit [lindex $bits $n]
        if {$bit != $last} {
            lappend edges [list [expr {$n * $ui + $sign * $jitter}] $bit]
            set sign [expr {-$sign}]
        }
        set last $bit
    }
    set end [expr {[llength $bits] * $ui}]
    set level [expr {[lindex $bits 0] ? $high : $low}]
    set index 0
    for {set time 0.0} {$time < $end} {set time [expr {$time + $step}]} {
        set value [expr {[lindex $bits 0] ? $high : $low}]
        foreach edge $edges {
            lassign $edge at bit
            set from [expr {$bit ? $low : $high}]
            set to [expr {$bit ? $high : $low}]
            if {$time >= $at + $rise} {
                set value $to
            } elseif {$time > $at} {
                set value [expr {$from + ($to - $from) * ($time - $at) / $rise}]
            } else {
                break
            }
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

set ui 62.5e-12
set pattern [prbs::sequence 7 300]

test compare-1 {finds the offset with no errors} {
    measure::compare_bits $pattern [lrange $pattern 37 136]
} {offset 37 errors 0 bits 100}

test compare-2 {counts flipped bits at the right offset} {
    set received [lrange $pattern 5 104]
    lset received 0 [expr {1 - [lindex $received 0]}]
    lset received 99 [expr {1 - [lindex $received 99]}]
    measure::compare_bits $pattern $received
} {offset 5 errors 2 bits 100}

test compare-3 {a match at the last offset is found} {
    set received [lrange $pattern 200 299]
    dict get [measure::compare_bits [lrange $pattern 0 299] $received] offset
} 73

test compare-4 {inverted data reads as all errors at best} {
    set received {}
    foreach bit [lrange $pattern 0 126] { lappend received [expr {1 - $bit}] }
    expr {[dict get [measure::compare_bits [lrange $pattern 0 126] $received] errors] == 127}
} 1

test compare-5 {a garbled bit fails} -body {
    measure::compare_bits $pattern {0 1 x 1}
} -returnCodes error -match glob -result {*not a bit*}

test compare-6 {nothing received fails} -body {
    measure::compare_bits $pattern {}
} -returnCodes error -match glob -result {*empty*}

test compare-7 {more received than sent fails} -body {
    measure::compare_bits {0 1 1} {0 1 1 0}
} -returnCodes error -match glob -result {*only 3 sent*}

test eye-1 {clean NRZ: height is the swing, width nearly one UI} {
    lassign [nrz [lrange $pattern 0 79] $ui 10e-12 0.1 0.6 0 0.5e-12] times values
    set eye [measure::eye $times $values $ui 0.35 $pattern]
    list [format %.3f [dict get $eye height]] [expr {[dict get $eye width] >= 62.0/64}]
} {0.500 1}

test eye-2 {5 ps of alternating jitter closes 10 ps of width} {
    lassign [nrz [lrange $pattern 0 79] $ui 10e-12 0.1 0.6 5e-12 0.5e-12] times values
    set eye [measure::eye $times $values $ui 0.35 $pattern]
    set width [dict get $eye width]
    expr {abs($width - 52.5 / 62.5) <= 1.5 / 64}
} 1

test eye-3 {a low reference opens late on rising and early on falling edges} {
    lassign [nrz [lrange $pattern 0 79] $ui 10e-12 0.1 0.6 0 0.5e-12] times values
    set width [dict get [measure::eye $times $values $ui 0.2 $pattern] width]
    expr {abs($width - (62.5 - 6.0) / 62.5) <= 1.5 / 64}
} 1

# Moves every sample of bit n to level.
proc bend {times values ui n level} {
    set from [expr {$n * $ui}]
    set to [expr {($n + 1) * $ui + 2e-12}]
    set index 0
    foreach time $times {
        if {$time >= $from && $time < $to} { lset values $index $level }
        incr index
    }
    return $values
}

# First and last bits of a value inside the compared span.
proc pick {bits value} {
    set first [lsearch -exact -start 3 $bits $value]
    set last [lindex [lsearch -exact -all [lrange $bits 0 end-6] $value] end]
    list $first $last
}

test eye-4 {the worst one sets the height, first or last} {
    set bits [lrange $pattern 0 79]
    lassign [nrz $bits $ui 10e-12 0.1 0.6 0 0.5e-12] times values
    set heights {}
    foreach n [pick $bits 1] {
        set bent [bend $times $values $ui $n 0.5]
        lappend heights [format %.3f [dict get [measure::eye $times $bent $ui 0.35 $pattern] height]]
    }
    set heights
} {0.400 0.400}

test eye-5 {the worst zero sets the height, first or last} {
    set bits [lrange $pattern 0 79]
    lassign [nrz $bits $ui 10e-12 0.1 0.6 0 0.5e-12] times values
    set heights {}
    foreach n [pick $bits 0] {
        set bent [bend $times $values $ui $n 0.25]
        lappend heights [format %.3f [dict get [measure::eye $times $bent $ui 0.35 $pattern] height]]
    }
    set heights
} {0.350 0.350}

test eye-6 {a closed eye reads as closed} {
    set times {}
    set values {}
    for {set k 0} {$k < 4000} {incr k} {
        lappend times [expr {$k * 0.5e-12}]
        lappend values [expr {0.35 + 0.2 * sin($k * 0.0123)}]
    }
    dict get [measure::eye $times $values $ui 0.35 $pattern] open
} 0

test eye-7 {too short a record fails} -body {
    measure::eye {0 1e-12} {0 1} $ui 0.35 $pattern
} -returnCodes error -match glob -result {*fewer than 8 UI*}

test run-1 {longest run wraps round the end} {
    measure::longest_run {1 1 0 0 1 1 1}
} {4 5}

test run-2 {longest run without wrap} {
    measure::longest_run {1 1 0 0 1 1 1} 0
} {4 3}

test energy-1 {1 mA from 0.7 V at 16 Gb/s} {
    set times {0 1e-9 2e-9}
    set current {-1e-3 -1e-3 -1e-3}
    format %.5f [measure::energy_pj_bit $times $current 0.7 0 2e-9 16e9]
} 0.04375

test energy-2 {a ramp averages to its middle} {
    set times {0 1e-9 2e-9}
    set current {0 -1e-3 -2e-3}
    format %.5f [measure::energy_pj_bit $times $current 0.7 0 2e-9 16e9]
} 0.04375

test energy-3 {a window outside the record fails} -body {
    measure::energy_pj_bit {0 1e-9} {0 0} 0.7 0 2e-9 16e9
} -returnCodes error -match glob -result {*outside the record*}

test first-1 {bit 0 starts at its crossing, found from a later record} {
    lassign [nrz [lrange $pattern 0 119] $ui 10e-12 0.1 0.6 0 0.5e-12] times values
    set from [lsearch -sorted -real -bisect $times 1e-9]
    format %.2f [expr {[measure::first_bit_time [lrange $times $from end] [lrange $values $from end] 0.35 $ui $pattern] * 1e12}]
} 5.00

test first-2 {a record shifted by 100 ps moves bit 0 by 100 ps} {
    lassign [nrz [lrange $pattern 0 119] $ui 10e-12 0.1 0.6 0 0.5e-12] times values
    set times [lmap time $times { expr {$time + 100e-12} }]
    format %.2f [expr {[measure::first_bit_time $times $values 0.35 $ui $pattern] * 1e12}]
} 105.00

test first-3 {inverted data has no alignment} -body {
    lassign [nrz [lmap bit [lrange $pattern 0 119] { expr {1 - $bit} }] $ui 10e-12 0.1 0.6 0 0.5e-12] times values
    measure::first_bit_time $times $values 0.35 $ui $pattern
} -returnCodes error -match glob -result {*no alignment*}

test first-4 {a flat record fails} -body {
    measure::first_bit_time {0 1e-9 2e-9} {0.1 0.1 0.1} 0.35 $ui $pattern
} -returnCodes error -match glob -result {*only 0 crossings*}

test eyeat-1 {clean NRZ: full height, width and centre half a UI after the crossing} {
    lassign [nrz [lrange $pattern 0 79] $ui 10e-12 0.1 0.6 0 0.5e-12] times values
    set eye [measure::eye_at $times $values $ui 0.35 [lrange $pattern 10 69] [expr {10 * $ui + 5e-12}]]
    list [format %.3f [dict get $eye height]] [format %.4f [dict get $eye width]] [format %.2f [expr {[dict get $eye centre] * 1e12}]]
} {0.500 0.9844 661.25}

test eyeat-2 {5 ps of alternating jitter closes 10 ps of width} {
    lassign [nrz [lrange $pattern 0 79] $ui 10e-12 0.1 0.6 5e-12 0.5e-12] times values
    set width [dict get [measure::eye_at $times $values $ui 0.35 [lrange $pattern 10 69] [expr {10 * $ui + 5e-12}]] width]
    expr {abs($width - 52.5 / 62.5) <= 1.5 / 64}
} 1

test eyeat-3 {a start half a UI late still finds the same centre} {
    lassign [nrz [lrange $pattern 0 79] $ui 10e-12 0.1 0.6 0 0.5e-12] times values
    set eye [measure::eye_at $times $values $ui 0.35 [lrange $pattern 10 69] [expr {10.5 * $ui + 5e-12}]]
    format %.2f [expr {[dict get $eye centre] * 1e12}]
} 661.25

test eyeat-4 {only the given bits count: a bent bit outside them is not seen, one inside is} {
    set bits [lrange $pattern 0 79]
    lassign [nrz $bits $ui 10e-12 0.1 0.6 0 0.5e-12] times values
    set one [lsearch -exact -start 5 $bits 1]
    set bent [bend $times $values $ui $one 0.5]
    set outside [dict get [measure::eye_at $times $bent $ui 0.35 [lrange $bits [expr {$one + 1}] 69] [expr {($one + 1) * $ui + 5e-12}]] height]
    set inside [dict get [measure::eye_at $times $bent $ui 0.35 [lrange $bits $one 69] [expr {$one * $ui + 5e-12}]] height]
    list [format %.3f $outside] [format %.3f $inside]
} {0.500 0.400}

test eyeat-5 {bits beyond the record fail} -body {
    lassign [nrz [lrange $pattern 0 79] $ui 10e-12 0.1 0.6 0 0.5e-12] times values
    measure::eye_at $times $values $ui 0.35 [lrange $pattern 10 79] [expr {10 * $ui + 5e-12}]
} -returnCodes error -match glob -result {*outside the record*}

test eyeat-6 {a closed eye reads as closed} {
    set times {}
    set values {}
    for {set k 0} {$k < 4000} {incr k} {
        lappend times [expr {$k * 0.5e-12}]
        lappend values [expr {0.35 + 0.2 * sin($k * 0.0123)}]
    }
    dict get [measure::eye_at $times $values $ui 0.35 [lrange $pattern 0 19] 100e-12] open
} 0

test offset-1 {instants 10 ps after the centre read +0.16 UI, before it -0.16 UI} {
    set late [lmap k {0 1 2 3} { expr {700e-12 + 10e-12 + $k * 125e-12} }]
    set early [lmap k {0 1 2 3} { expr {700e-12 - 10e-12 + $k * 125e-12} }]
    list [format %.3f [measure::sample_offset $late 700e-12 $ui]] [format %.3f [measure::sample_offset $early 700e-12 $ui]]
} {0.160 -0.160}

test offset-2 {the centre of any bit serves} {
    format %.3f [measure::sample_offset {710e-12 835e-12} [expr {700e-12 - 7 * $ui}] $ui]
} 0.160

test offset-3 {no instants fail} -body {
    measure::sample_offset {} 700e-12 $ui
} -returnCodes error -match glob -result {*no sampling instants*}

test offset-4 {no eye centre fails} -body {
    measure::sample_offset {710e-12} {} $ui
} -returnCodes error -match glob -result {*no eye centre*}

test worst-1 {the larger magnitude wins in either order, with its sign} {
    list [measure::worst 0.05 -0.1] [measure::worst -0.1 0.05] [measure::worst 0.02 0.03]
} {-0.1 -0.1 0.03}

test worst-2 {a missing offset fails} -body {
    measure::worst 0.05 {}
} -returnCodes error -match glob -result {*not a number*}

test code-1 {code offsets wrap modulo 32 codes into -16 to 15} {
    list [measure::code_offset 34 30] [measure::code_offset 30 34] [measure::code_offset 40 8] \
        [measure::code_offset 0 63] [measure::code_offset 5 21] [measure::code_offset 21 5]
} {4 -4 0 1 -16 -16}

test code-2 {a code out of range fails} -body {
    measure::code_offset 64 3
} -returnCodes error -match glob -result {*not a code*}

test ladder-1 {the threshold lies between the last 0 and the first 1} {
    lmap value [measure::ladder_window -0.35 0.25 13 6] { format %.3f $value }
} {-0.100 -0.050}

test ladder-2 {one 0 or all but one} {
    list [lmap value [measure::ladder_window 0 0.01 11 1] { format %.4f $value }] [lmap value [measure::ladder_window 0 0.01 11 10] { format %.4f $value }]
} {{0.0000 0.0010} {0.0090 0.0100}}

test ladder-3 {all ones or all zeros say which side} {
    list [measure::ladder_window 0 1 11 0] [measure::ladder_window 0 1 11 11]
} {below above}

test ladder-4 {more zeros than levels fail} -body {
    measure::ladder_window 0 1 11 12
} -returnCodes error -match glob -result {*'12' zeros from 11 levels*}

test ladder-5 {a missing count fails} -body {
    measure::ladder_window 0 1 11 {}
} -returnCodes error -match glob -result {*zeros from 11 levels*}

test edge-offset-1 {the median of crossing minus the nearest instant} {
    set instants {}
    for {set k 0} {$k < 12} {incr k} {
        lappend instants [expr {$k * 62.5}]
    }
    # errors -1, 2, 3, 4 and 20: the median is 3, the mean 5.6
    format %.2f [measure::edge_offset {124 187.5 253 316 457.5} $instants 62.5]
} 3.00

test edge-offset-2 {crossings ahead of the edge clocks read negative, in any order} {
    set instants {250 0 125 62.5 187.5}
    list [measure::edge_offset {60.5 121 185.5} $instants 62.5] [measure::edge_offset {185.5 60.5 121} [lsort -real $instants] 62.5]
} {-2.0 -2.0}

test edge-offset-3 {an even count takes the middle pair (errors 1, 2, 3 and 7.5)} {
    measure::edge_offset {1 64.5 128 195} {0 62.5 125 187.5} 62.5
} 2.5

test edge-offset-4 {no crossings fail} -body {
    measure::edge_offset {} {0 62.5} 62.5
} -returnCodes error -match glob -result {*no data crossings*}

test edge-offset-5 {a garbled instant fails} -body {
    measure::edge_offset {1 2} {0 x} 62.5
} -returnCodes error -match glob -result {*'x' is not a time*}

test edge-offset-6 {a crossing beyond the instants fails} -body {
    measure::edge_offset {1 300} {0 62.5} 62.5
} -returnCodes error -match glob -result {*no edge instant within half a UI*}

cleanupTests
