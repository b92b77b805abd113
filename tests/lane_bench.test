package require tcltest
namespace import ::tcltest::*

# The lane bench in an interpreter of its own, so that its globals and procs
# stay apart from the other tests.
set bench [interp create]
foreach {name value} {SIGNOFF_DIR /nonexistent SIGNOFF_VDD 0.7 SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice SIGNOFF_CORNER tt} {
    set saved($name) [expr {[info exists env($name)] ? $env($name) : ""}]
    set env($name) $value
}
$bench eval [list set argv0 none]
$bench eval [list source [file join [file dirname [file normalize [info script]]] .. benches lane.tcl]]

# Edges from 1000 on, one a period of 125, each moved by a word pattern that
# repeats every four edges and then by its own crosstalk.
proc edges {pattern crosstalk {from 0}} {
    set edges {}
    set k $from
    foreach value $crosstalk {
        lappend edges [expr {1000.0 + $k * 125 + [lindex $pattern [expr {$k % 4}]] + $value}]
        incr k
    }
    return $edges
}

set word {0 0.3 -0.2 0.1}
set reference [edges $word {0 0 0 0}]

test reference-jitter-1 {the word pattern alone is no jitter} {
    format %.3f [$bench eval [list reference_jitter_pp $reference [edges $word {0 0 0 0 0 0 0 0 0 0} 8] 125]]
} 0.000

test reference-jitter-2 {peak to peak of the crosstalk on top of the pattern} {
    format %.3f [$bench eval [list reference_jitter_pp $reference [edges $word {0.2 -0.3 0.1 0 0.1 0 -0.1 0.15 0} 6] 125]]
} 0.500

test reference-jitter-3 {twice the crosstalk gives twice the figure, in either order} {
    set up [$bench eval [list reference_jitter_pp $reference [edges $word {0.4 -0.6 0.2 0 0.2 0 -0.2 0.3 0} 6] 125]]
    set down [$bench eval [list reference_jitter_pp $reference [edges $word {-0.6 0.4 0.2 0 0.2 0 -0.2 0.3 0} 6] 125]]
    list [format %.3f $up] [format %.3f $down]
} {1.000 1.000}

test reference-jitter-4 {a steady shift from the reference is no jitter} {
    format %.3f [$bench eval [list reference_jitter_pp $reference [edges $word {1 1 1 1 1 1 1 1 1} 5] 125]]
} 0.000

test reference-jitter-5 {a missing edge fails} -body {
    set edges [edges $word {0 0 0 0 0 0 0 0 0 0} 8]
    $bench eval [list reference_jitter_pp $reference [lreplace $edges 4 4] 125]
} -returnCodes error -match glob -result {*not one period*}

test reference-jitter-6 {an edge inside the reference fails} -body {
    $bench eval [list reference_jitter_pp $reference [edges $word {0 0 0 0 0 0 0 0 0 0} 2] 125]
} -returnCodes error -match glob -result {*falls inside the reference*}

test reference-jitter-7 {fewer than eight edges fail} -body {
    $bench eval [list reference_jitter_pp $reference [edges $word {0 0 0 0 0 0 0} 8] 125]
} -returnCodes error -match glob -result {*7 edges, fewer than 8*}

test reference-jitter-8 {a garbled edge or no reference fails} -body {
    list [catch {$bench eval [list reference_jitter_pp $reference {1 2 3 x 5 6 7 8} 125]} message] $message \
        [catch {$bench eval [list reference_jitter_pp {} [edges $word {0 0 0 0 0 0 0 0} 8] 125]} other] $other
} -match glob -result {1 {*'x' is not a time*} 1 {*no reference edges*}}

test pieq-1 {the corner's own equivalent input} {
    $bench eval pieq_param
} {.param cpieq=3.13e-15}

test pieq-2 {the slow corner's differs} {
    set env(SIGNOFF_CORNER) ss
    set text [$bench eval pieq_param]
    set env(SIGNOFF_CORNER) tt
    set text
} {.param cpieq=2.75e-15}

test pieq-3 {an unknown corner fails} -body {
    set env(SIGNOFF_CORNER) nokit
    $bench eval pieq_param
} -cleanup {
    set env(SIGNOFF_CORNER) tt
} -returnCodes error -match glob -result {*no equivalent interpolator input for corner 'nokit'*}

test neighbours-1 {the clock neighbours rest low, then carry their bits from start} {
    set text [$bench eval [list clock_neighbour_sources 1e-9 4]]
    regsub -all {\n\+} $text { } text
    set bits [$bench eval [list clock_neighbour_bits 9 4]]
    regexp {b_aggr_cki aggr_cki_src 0 v=\{vdd\}\*pwl\(time, 0, 0, ([^,]+), ([^,]+)} $text -> time level
    # bit 256 of PRBS9 is 0, so the first change is later than start
    list [llength $bits] [lindex $bits 0] [expr {$time > 1e-9}] $level [string match {*r_aggr_ckq aggr_ckq_src aggr_ckq 50*} $text]
} {4 0 1 0 1}

test neighbours-2 {the neighbours' bits are the PRBS from bit 256} {
    set direct [lrange [$bench eval [list prbs::sequence 11 266]] 256 end]
    expr {[$bench eval [list clock_neighbour_bits 11 10]] eq $direct}
} 1

interp delete $bench
foreach name [array names saved] {
    if {$saved($name) eq ""} { unset env($name) } else { set env($name) $saved($name) }
}
cleanupTests
