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
    set spice::limit 1
    file delete -force $spice::folder
} -result {1 1 1}

test run-4 {each deck's CPU is kept under its own name and the names add up to the total} -setup {
    set spice::folder [scratch spice_ledger]
    set spice::limit 2
    set spice::cpu 0.0
    set spice::decks {}
} -body {
    set ladder {}
    for {set n 0} {$n < 400} {incr n} { append ladder "r$n n$n n[expr {$n + 1}] 1k\nc$n n[expr {$n + 1}] 0 1p\n" }
    set heavy "v1 n0 0 pulse(0 1 0 1n 1n 5n 10n)\n$ladder.tran 10p 200n\n.control\nrun\nrusage time\n.endc"
    set light "v1 a 0 1\nr1 a 0 1k\n.tran 1n 10n\n.control\nrun\nrusage time\n.endc"
    spice::run_many {light heavy} [list $light $heavy]
    spice::run_many {light} [list $light]
    set light [dict get $spice::decks light]
    set heavy [dict get $spice::decks heavy]
    list [expr {$heavy > 5 * $light && $heavy > 0.2}] [expr {abs($light + $heavy - $spice::cpu) < 1e-9}] [lsort [dict keys $spice::decks]]
} -cleanup {
    set spice::limit 1
    file delete -force $spice::folder
} -result {1 1 {heavy light}}

test run-5 {a deck that fails still counts its CPU} -setup {
    set spice::folder [scratch spice_failed]
    set spice::decks {}
} -body {
    catch {spice::run bad "v1 a 0 1\nr1 a b\n.tran 1n 10n"}
    dict exists $spice::decks bad
} -cleanup {
    file delete -force $spice::folder
} -result 1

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

# TRIMMED AND SHARED PARTS
proc element_names {text} {
    lmap line [lrange [split $text \n] 1 end-1] { lindex $line 0 }
}

test trim-1 {the driving cone and one stage of load} {
    element_names [spice::trimmed_cell [file join $cases trim_cells.sp] chain {out} {vdd vss} 1]
} {N1 N2 N3 N4 N5 N6 R1 C1}

test trim-2 {each further stage adds the next gates} {
    list [element_names [spice::trimmed_cell [file join $cases trim_cells.sp] chain {out} {vdd vss} 2]] \
        [llength [element_names [spice::trimmed_cell [file join $cases trim_cells.sp] chain {out} {vdd vss} 3]]]
} {{N1 N2 N3 N4 N5 N6 R1 C1 N7 N8} 12}

test trim-3 {the copy keeps the ports and takes a new name} {
    lindex [split [spice::trimmed_cell [file join $cases trim_cells.sp] chain {out} {vdd vss} 1] \n] 0
} {.subckt chain_trimmed in out far vdd vss}

test trim-4 {a dropped branch leaves the kept port's voltage as it was in ngspice} -setup {
    set spice::folder [scratch spice_trim]
} -body {
    set cell [spice::trimmed_cell [file join $cases trim_cells.sp] ladder {out} {vss} 1]
    set handle [open [file join $cases trim_cells.sp]]
    regexp {\.subckt ladder .*?\.ends ladder} [read $handle] whole
    close $handle
    set log [spice::run trimmed "$whole\n$cell\nv1 a 0 1\nv2 s 0 1\nx1 a o1 s 0 ladder\nx2 a o2 s 0 ladder_trimmed\n.op\n.control\nrun\nprint v(o1) v(o2)\n.endc"]
    regexp {v\(o1\) = (\S+)} $log -> whole
    regexp {v\(o2\) = (\S+)} $log -> trimmed
    list [format %.4f $whole] [format %.4f $trimmed] [element_names $cell]
} -cleanup {
    file delete -force $spice::folder
} -result {0.5000 0.5000 {R1 R2 R3}}

test trim-5 {a port the cell lacks fails} -body {
    spice::trimmed_cell [file join $cases trim_cells.sp] chain {tap} {vdd vss} 1
} -returnCodes error -result {trimmed cell: chain has no port tap}

test trim-6 {an element the trimming cannot follow fails} -body {
    spice::trimmed_cell [file join $cases trim_cells.sp] stray {out} {vdd vss} 1
} -returnCodes error -match glob -result {*holds 'L1'*}

test trim-7 {no stage of load fails} -body {
    spice::trimmed_cell [file join $cases trim_cells.sp] chain {out} {vdd vss} 0
} -returnCodes error -match glob -result {*not a count*}

test trim-8 {a cell with no end fails} -body {
    spice::trimmed_cell [file join $cases trim_cells.sp] unended {out} {vdd vss} 1
} -returnCodes error -match glob -result {*has no .ends*}

test share-1 {the shared part carries the count on every element, the rest is left alone} {
    lassign [spice::shared_part [file join $cases trim_cells.sp] bias {mid} {vdd vss} 3] core shared
    list [split $core \n] [split $shared \n]
} {{{.subckt bias_core ctl out vdd vss mid} {M1 out mid vss vss nch} {R3 out vdd 10k} {.ends bias_core}} {{.subckt bias_shared_x3 ctl out vdd vss mid} {R1 vdd mid 1k m=3} {R2 mid vss 3k m=6} {C1 mid vss 1f m=3} {.ends bias_shared_x3}}}

test share-2 {two cores on one shared part of two read as two whole cells in ngspice} -setup {
    set spice::folder [scratch spice_share]
} -body {
    lassign [spice::shared_part [file join $cases trim_cells.sp] bias {mid} {vdd vss} 2] core shared
    set handle [open [file join $cases trim_cells.sp]]
    regexp {\.subckt bias .*?\.ends bias} [read $handle] whole
    close $handle
    set deck "$whole\n$core\n$shared\n.model nch nmos level=1 vto=0.3 kp=1e-3\nvdd vdd 0 1\n"
    append deck "x1 0 o1 vdd 0 bias\nx2 0 o2 vdd 0 bias\nx3 0 o3 vdd 0 m bias_core\nx4 0 o4 vdd 0 m bias_core\nx5 0 o3 vdd 0 m bias_shared_x2\n"
    append deck ".op\n.control\nrun\nprint v(o1) v(o3) v(o4) v(m)\n.endc"
    set log [spice::run shared $deck]
    foreach name {o1 o3 o4 m} { regexp "v\\($name\\) = (\\S+)" $log -> volts($name) }
    list [expr {abs($volts(o1) - $volts(o3)) < 1e-6 && abs($volts(o1) - $volts(o4)) < 1e-6}] [format %.4f $volts(m)] [expr {$volts(o1) < 0.9}]
} -cleanup {
    file delete -force $spice::folder
} -result {1 0.6000 1}

test share-3 {an inner net the rest still uses fails} -body {
    spice::shared_part [file join $cases trim_cells.sp] crossed {mid} {vdd vss} 2
} -returnCodes error -result {shared part: inner of crossed is used on both sides; name it among the nets}

test share-4 {a shared part that drives a port fails} -body {
    spice::shared_part [file join $cases trim_cells.sp] leaky {mid} {vdd vss} 2
} -returnCodes error -result {shared part: R2 of leaky drives port out}

test share-5 {a net that nothing drives fails} -body {
    spice::shared_part [file join $cases trim_cells.sp] bias {none} {vdd vss} 2
} -returnCodes error -match glob -result {*nothing in bias drives none*}

test share-6 {a net that is a port fails} -body {
    spice::shared_part [file join $cases trim_cells.sp] bias {out} {vdd vss} 2
} -returnCodes error -result {shared part: out is a port of bias}

# COPY OF A LEVEL
test level-1 {a level under a new name with one cell swapped} -setup {
    set path [file join [scratch spice_level] level.sp]
    set handle [open $path w]
    puts $handle "* level\n.subckt top a b vss\nx1 a m vss inner\nx2 m\n+ b vss inner\nr1 a b 1k\n.ends top"
    close $handle
} -body {
    split [spice::level_copy $path top top_copy {inner inner_trimmed}] \n
} -cleanup {
    file delete -force [file dirname $path]
} -result {{.subckt top_copy a b vss} {x1 a m vss inner_trimmed} {x2 m b vss inner_trimmed} {r1 a b 1k} {.ends top_copy}}

test level-2 {a swap that names no instance fails} -setup {
    set path [file join [scratch spice_level] level.sp]
    set handle [open $path w]
    puts $handle ".subckt top a b vss\nx1 a b vss inner\n.ends top"
    close $handle
} -body {
    spice::level_copy $path top top_copy {other other_trimmed}
} -cleanup {
    file delete -force [file dirname $path]
} -returnCodes error -match glob -result {*has no instance of other*}

test level-3 {a level that is not in the file fails} -body {
    spice::level_copy [file join $cases trim_cells.sp] top top_copy {}
} -returnCodes error -match glob -result {*no cell top*}

test pins-1 {flops and latches are counted by the net on their clock pin} {
    lsort -stride 2 [spice::clock_pins [file join $cases clock_pins.sp]]
} {{dff ck} 1 {dff ckb} 2 {dlat ck} 1}

test pins-2 {a flop with a port missing fails} -body {
    spice::clock_pins [file join $cases clock_pins_short.sp]
} -returnCodes error -match glob -result {*has 5 ports, not 6*}

test pins-3 {a level with no flop fails} -body {
    spice::clock_pins [file join $cases merge_cells.sp]
} -returnCodes error -match glob -result {*no dff or dlat*}

cleanupTests
