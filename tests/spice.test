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

# MERGED CELLS AND CLOCK PINS
set cases [file join [file dirname [file normalize [info script]]] cases]

test merge-1 {every element of the copy carries the count} {
    spice::merged_cell [file join $cases merge_cells.sp] load 3
} {.subckt load_x3 a b
R1 a b 1k m=3
R2 a b 2k m=3
C1 a b 1f m=3
N1 b a 0 0 nmos_rvt l=20n nfin=2 m=6
.ends load_x3}

test merge-2 {a merged resistor of four copies reads a quarter in ngspice} -setup {
    set spice::folder [scratch spice_merge]
} -body {
    set cell [spice::merged_cell [file join $cases merge_cells.sp] load2 4]
    set log [spice::run merged "$cell\nv1 a 0 1\nr1 a b 1k\nx1 b 0 load2_x4\n.op\n.control\nrun\nprint v(b)\n.endc"]
    regexp {v\(b\) = (\S+)} $log -> value
    format %.4f $value
} -cleanup {
    file delete -force $spice::folder
} -result 0.2000

test merge-3 {a cell that is not in the netlist fails} -body {
    spice::merged_cell [file join $cases merge_cells.sp] loa 2
} -returnCodes error -result "merged cell: no cell loa in [file join $cases merge_cells.sp]"

test merge-4 {a nested instance fails} -body {
    spice::merged_cell [file join $cases merge_cells.sp] nested 2
} -returnCodes error -match glob -result {*holds 'X1'*}

test merge-5 {a multiplier that is an expression fails} -body {
    spice::merged_cell [file join $cases merge_cells.sp] expression 2
} -returnCodes error -match glob -result {*not a plain multiplier*}

test merge-6 {a cell with no end fails} -body {
    spice::merged_cell [file join $cases merge_cells.sp] open 2
} -returnCodes error -match glob -result {*has no .ends*}

test merge-7 {a count of zero fails} -body {
    spice::merged_cell [file join $cases merge_cells.sp] load 0
} -returnCodes error -match glob -result {*not a count*}

test merge-8 {a missing netlist fails} -body {
    spice::merged_cell [file join $cases no_such_cells.sp] load 2
} -returnCodes error -match glob -result {couldn't open*}

test pins-1 {flops and latches are counted by the net on their clock pin} {
    lsort -stride 2 [spice::clock_pins [file join $cases clock_pins.sp]]
} {{dff ck} 1 {dff ckb} 2 {dlat ck} 1}

test pins-2 {a flop with a port missing fails} -body {
    spice::clock_pins [file join $cases clock_pins_short.sp]
} -returnCodes error -match glob -result {*has 5 ports, not 6*}

test pins-3 {a level with no flop fails} -body {
    spice::clock_pins [file join $cases merge_cells.sp]
} -returnCodes error -match glob -result {*no dff or dlat*}

# SHARED RESULTS
proc store_deck {folder value} {
    return "v1 a 0 $value\nr1 a b 1k\nr2 b 0 3k\n.tran 1n 10n\n.control\nrun\nwrdata [file join $folder divider.txt] v(b)\nrusage time\n.endc"
}

proc store_setup {} {
    set base [scratch store]
    file mkdir [file join $base one] [file join $base two]
    set spice::store [file join $base store]
    set spice::includes {}
    set spice::reused 0.0
    return $base
}

test store-1 {a second run folder reads the first one's results back} -setup {
    set base [store_setup]
} -body {
    set spice::folder [file join $base one]
    spice::run divider [store_deck $spice::folder 1]
    set first [spice::read_file [file join $base one divider.txt]]
    set entry [glob -directory $spice::store -type d *]
    set handle [open [file join $entry divider.txt] a]; puts $handle "from the store"; close $handle
    set spice::folder [file join $base two]
    spice::run divider [store_deck $spice::folder 1]
    list [regexp {7\.5\d*e-01} $first] [string equal "${first}from the store\n" [spice::read_file [file join $base two divider.txt]]] \
        [llength $entry]
} -cleanup {
    set spice::store ""
    file delete -force $base
} -result {1 1 1}

test store-2 {a changed source value is run again} -setup {
    set base [store_setup]
} -body {
    set spice::folder [file join $base one]
    spice::run divider [store_deck $spice::folder 1]
    set spice::folder [file join $base two]
    spice::run divider [store_deck $spice::folder 2]
    list [expr {$spice::reused == 0.0}] [regexp {1\.5\d*e\+00} [spice::read_file [file join $base two divider.txt]]] \
        [llength [glob -directory $spice::store *]]
} -cleanup {
    set spice::store ""
    file delete -force $base
} -result {1 1 2}

test store-3 {a changed included file changes the key, the run folder does not} -setup {
    set base [store_setup]
    set include [file join $base part.sp]
    set handle [open $include w]; puts $handle "r3 b 0 1meg"; close $handle
} -body {
    set keys {}
    foreach folder {one two} {
        set spice::folder [file join $base $folder]
        spice::write_deck divider ".include \"$include\"\n[store_deck $spice::folder 1]"
        lappend keys [spice::deck_key divider]
    }
    set handle [open $include w]; puts $handle "r3 b 0 2meg"; close $handle
    lappend keys [spice::deck_key divider]
    list [string equal [lindex $keys 0] [lindex $keys 1]] [string equal [lindex $keys 1] [lindex $keys 2]]
} -cleanup {
    set spice::store ""
    file delete -force $base
} -result {1 0}

test store-4 {a failed deck leaves nothing to reuse} -setup {
    set base [store_setup]
} -body {
    set spice::folder [file join $base one]
    catch {spice::run bad "v1 a 0 1\nr1 a b\n.tran 1n 10n"}
    list [llength [glob -nocomplain -directory $spice::store *]]
} -cleanup {
    set spice::store ""
    file delete -force $base
} -result 0

test store-5 {data written outside the run folder fails} -setup {
    set base [store_setup]
} -body {
    set spice::folder [file join $base one]
    spice::run divider [store_deck $base 1]
} -cleanup {
    set spice::store ""
    file delete -force $base
} -returnCodes error -match glob -result {*outside its run folder*}

test store-6 {an include that cannot be read fails} -setup {
    set base [store_setup]
} -body {
    set spice::folder [file join $base one]
    spice::write_deck divider ".include \"[file join $base missing.sp]\"\n[store_deck $spice::folder 1]"
    spice::deck_key divider
} -cleanup {
    set spice::store ""
    file delete -force $base
} -returnCodes error -match glob -result {*cannot be read*}

test store-7 {comment lines in an included file do not change the key} -setup {
    set base [store_setup]
    set include [file join $base part.sp]
} -body {
    set keys {}
    foreach title {{* The cells of bench lane} {* The cells of bench model}} {
        set handle [open $include w]; puts $handle "$title\nr3 b 0 1meg"; close $handle
        set spice::folder [file join $base one]
        spice::write_deck divider ".include \"$include\"\n[store_deck $spice::folder 1]"
        lappend keys [spice::deck_key divider]
    }
    string equal [lindex $keys 0] [lindex $keys 1]
} -cleanup {
    set spice::store ""
    file delete -force $base
} -result 1

cleanupTests
