package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib spice.tcl]

proc scratch {name} {
    set path [file join /tmp lane-tests-[pid] $name]
    file mkdir $path
    return $path
}

test cpu-1 {children's user and system time add up} {
    format %.2f [spice::child_cpu "0m0.010000s 0m0.002000s\n1m2.500000s 0m0.250000s\n"]
} 62.75

test cpu-2 {bash's format reads the same} {
    format %.3f [spice::child_cpu "0m0.001s 0m0.000s\n0m3.141s 0m0.859s"]
} 4.000

test cpu-3 {no times line fails} -body {
    spice::child_cpu "ngspice done\n"
} -returnCodes error -match glob -result {*no CPU times*}

test run-1 {a small deck runs, its log is read and its CPU counted} -setup {
    set spice::folder [scratch spice_run]
    set spice::cpu -1.0
} -body {
    set log [spice::run divider "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.tran 1n 10n\n.control\nrun\nprint v(b)\[5\]\nrusage time\n.endc"]
    list [regexp {v\(b\)\[5\] = 5\.0+e-01} $log] [expr {$spice::cpu >= -1.0 && $spice::cpu < 5}]
} -cleanup {
    file delete -force $spice::folder
} -result {1 1}

test run-2 {a deck that fails to parse is an error} -setup {
    set spice::folder [scratch spice_bad]
} -body {
    spice::run bad "v1 a 0 1\nr1 a b\n.tran 1n 10n"
} -cleanup {
    file delete -force $spice::folder
} -returnCodes error -match glob -result {*}

test run-3 {several decks, two at a time, all checked} -setup {
    set spice::folder [scratch spice_many]
    set spice::limit 2
} -body {
    set names {}
    set bodies {}
    foreach n {1 2 3} {
        lappend names deck$n
        lappend bodies "v1 a 0 $n\nr1 a 0 1k\n.tran 1n 10n\n.control\nrun\nprint v(a)\[3\]\nrusage time\n.endc"
    }
    spice::run_many $names $bodies
    lmap name $names { file exists [file join $spice::folder $name.log] }
} -cleanup {
    set spice::limit 3
    file delete -force $spice::folder
} -result {1 1 1}

cleanupTests
