package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib spacing.tcl]

proc close_to {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

# LAST STAGE
# A spine inverter drives a wire to the node of a tap buffer, with a
# cross-coupled keeper on the node and an unrelated stage beside it.
set chain {
.subckt chain spine spineb other tap tapb vdd vss
N1 drive spine vdd vdd pmos_lvt l=20n nfin=4 m=1
N2 drive spine vss vss nmos_lvt l=20n nfin=3 m=1
R1 drive node {300}
C1 node vss {1f}
N3 tap node vdd vdd pmos_lvt l=20n nfin=8 m=1
N4 tap node vss vss nmos_lvt l=20n nfin=6 m=1
N5 nodeb node vdd vdd pmos_lvt l=20n nfin=1 m=1
N6 nodeb node vss vss nmos_lvt l=20n nfin=1 m=1
N7 tapb nodeb vdd vdd pmos_lvt l=20n nfin=8 m=1
N8 tapb nodeb vss vss nmos_lvt l=20n nfin=6 m=1
N9 spineb spine vdd vdd pmos_lvt l=20n nfin=2 m=1
N10 away other vdd vdd pmos_lvt l=20n nfin=2 m=1
C2 away vss {1f}
.ends chain
}

test last-stage-1 {keeps the stage from the spine input to both taps, and nothing else} {
    set copy [spacing::last_stage $chain chain {tap tapb} {spine} {vdd vss} chain_last]
    lmap line [split $copy \n] { lindex $line 0 }
} {.subckt N1 N2 R1 C1 N3 N4 N5 N6 N7 N8 .ends}

test last-stage-2 {the inputs come first among the copy's ports} {
    lindex [split [spacing::last_stage $chain chain {tap tapb} {spine} {vdd vss} chain_last] \n] 0
} {.subckt chain_last spine tap tapb vdd vss}

test last-stage-3 {an input that the stage does not reach fails} -body {
    spacing::last_stage $chain chain {tap tapb} {spine other} {vdd vss} chain_last
} -returnCodes error -match glob -result {*other does not reach*}

test last-stage-4 {a missing cell fails} -body {
    spacing::last_stage $chain nokit {tap} {spine} {vdd vss} copy
} -returnCodes error -match glob -result {*no cell nokit*}

test last-stage-5 {a cell without .ends fails} -body {
    spacing::last_stage [string map {.ends {*}} $chain] chain {tap} {spine} {vdd vss} copy
} -returnCodes error -match glob -result {*no .ends*}

test last-stage-6 {a subcircuit instance inside the cell fails} -body {
    spacing::last_stage [string map {{C2 away} {Xfoo away}} $chain] chain {tap} {spine} {vdd vss} copy
} -returnCodes error -match glob -result {*cannot be followed*}

# SPACING
# D edges every 125 ps from 10 ps, E a quarter period plus 0.4 ps later.
set d [lmap n {0 1 2 3 4 5} { expr {10.0 + 125.0 * $n} }]
set e [lmap edge $d { expr {$edge + 31.65} }]

test offset-1 {a known lag over the window} {
    close_to [spacing::offset $d $e 31.25 125.0 100.0 400.0] 0.4 1e-9
} 1

test offset-2 {a lag that varies is averaged over the window only} {
    set later [lmap edge $d shift {0.0 0.0 1.0 3.0 0.0 0.0} { expr {$edge + 31.25 + $shift} }]
    close_to [spacing::offset $d $later 31.25 125.0 200.0 450.0] 2.0 1e-9
} 1

test offset-3 {swapping the two clocks gives the spacing the other way round} {
    close_to [spacing::offset $e $d 93.75 125.0 100.0 400.0] -0.4 1e-9
} 1

test offset-4 {half a period for the complement clock} {
    set half [lmap edge $d { expr {$edge + 62.0} }]
    close_to [spacing::offset $d $half 62.5 125.0 100.0 400.0] -0.5 1e-9
} 1

test offset-5 {no first edge in the window fails} -body {
    spacing::offset $d $e 31.25 125.0 900.0 1000.0
} -returnCodes error -match glob -result {*no edge between*}

test offset-6 {a first edge without a partner within one period fails} -body {
    spacing::offset $d [lrange $e 0 2] 31.25 125.0 100.0 700.0
} -returnCodes error -match glob -result {*no partner*}

test offset-7 {a garbled edge fails} -body {
    spacing::offset $d [lreplace $e 2 2 31.6x] 31.25 125.0 100.0 400.0
} -returnCodes error -match glob -result {*not a number*}

test offset-8 {a garbled window fails} -body {
    spacing::offset $d $e 31.25 125.0 start 400.0
} -returnCodes error -match glob -result {*not a number*}

# WORST
test worst-1 {the larger magnitude wins, negative last} {
    spacing::worst {s00 0.7 s01 -1.2 s02 0.9}
} {s01 -1.2}

test worst-2 {the larger magnitude wins, negative first} {
    spacing::worst {s01 -1.2 s00 0.7 s02 0.9}
} {s01 -1.2}

test worst-3 {a positive worst in either order} {
    list [spacing::worst {a 0.3 b 2.5}] [spacing::worst {b 2.5 a 0.3}]
} {{b 2.5} {b 2.5}}

test worst-4 {an empty set fails} -body {
    spacing::worst {}
} -returnCodes error -match glob -result {*no error*}

test worst-5 {a garbled error fails} -body {
    spacing::worst {s00 0.7 s01 0.9x}
} -returnCodes error -match glob -result {*not a number*}

test worst-6 {an error of nan or inf fails} {
    list [catch {spacing::worst {s00 0.7 s01 nan}}] [catch {spacing::worst {s00 inf s01 0.7}}]
} {1 1}

# SPREAD
test sigma-1 {known spread, independent of the mean} {
    list [close_to [spacing::sigma {1.0 2.0 3.0 4.0}] [expr {sqrt(5.0 / 3.0)}]] \
        [close_to [spacing::sigma {-9.0 -8.0 -7.0 -6.0}] [expr {sqrt(5.0 / 3.0)}]]
} {1 1}

test sigma-2 {one value fails} -body {
    spacing::sigma {1.0}
} -returnCodes error -match glob -result {*two values*}

test sigma-3 {a garbled value fails} -body {
    spacing::sigma {1.0 2.0x 3.0}
} -returnCodes error -match glob -result {*not a number*}

# BUDGET
proc budget_file {text} {
    set path [makeFile $text spacing_budget.json]
    return $path
}

set good {{
 "generator": "tclsh benches/spacing.tcl",
 "run": "a test input",
 "tt": {"worst_de_ps": 1.5, "worst_dd_ps": 0.6, "worst_ps": 1.5},
 "ss": {"worst_de_ps": 2.25, "worst_dd_ps": 2.5, "worst_ps": 2.5}
}}

test budget-1 {worst_ps of the corner, not worst_de_ps} {
    set path [budget_file $good]
    list [spacing::budget $path tt] [spacing::budget $path ss]
} {1.5 2.5}

test budget-2 {a corner that is not in the file fails} -body {
    spacing::budget [budget_file $good] ff
} -returnCodes error -match glob -result {*no entry for corner ff*}

test budget-3 {a missing file fails} -body {
    spacing::budget [file join [temporaryDirectory] no_such_budget.json] tt
} -returnCodes error -match glob -result {*no budget file*}

test budget-4 {a garbled worst_ps fails} -body {
    spacing::budget [budget_file [string map {{"worst_ps": 1.5} {"worst_ps": 1.5ps}} $good]] tt
} -returnCodes error -match glob -result {*no worst_ps*}

test budget-5 {a corner without worst_ps fails} -body {
    spacing::budget [budget_file [string map {{, "worst_ps": 1.5} {}} $good]] tt
} -returnCodes error -match glob -result {*no worst_ps*}

test budget-6 {a file that names no generator fails} -body {
    spacing::budget [budget_file [string map {generator maker} $good]] tt
} -returnCodes error -match glob -result {*names no generator*}

removeFile spacing_budget.json
cleanupTests
