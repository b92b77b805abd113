package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib prbs.tcl]

proc period {bits} {
    set length [llength $bits]
    for {set shift 1} {$shift < $length / 2} {incr shift} {
        if {[lrange $bits $shift end] eq [lrange $bits 0 end-$shift]} { return $shift }
    }
    return 0
}

test prbs-1 {PRBS7 repeats every 127 bits} {
    period [prbs::sequence 7 400]
} 127

test prbs-2 {PRBS9 and PRBS11 periods} {
    list [period [prbs::sequence 9 1100]] [period [prbs::sequence 11 4200]]
} {511 2047}

test prbs-3 {PRBS7 holds 64 ones in a period} {
    tcl::mathop::+ {*}[prbs::sequence 7 127]
} 64

test prbs-4 {the longest run of ones is the order} {
    set bits [prbs::sequence 7 254]
    set longest 0
    set run 0
    foreach bit $bits {
        set run [expr {$bit ? $run + 1 : 0}]
        set longest [expr {max($longest, $run)}]
    }
    set longest
} 7

test prbs-5 {an order without taps fails} -body {
    prbs::sequence 8 10
} -returnCodes error -match glob -result {*no taps*}

test prbs-6 {a garbled count fails} -body {
    prbs::sequence 7 ten
} -returnCodes error -match glob -result {*bad bit count*}

cleanupTests
