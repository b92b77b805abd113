package require tcltest
namespace import ::tcltest::*
set ibisCases [file join [file dirname [file normalize [info script]]] cases ibis]
source [file join [file dirname [file normalize [info script]]] .. scripts ibis.tcl]

# RAMP
test ibis-1 {20-80 % ramp of a linear rising edge} {
    lassign [ibis::ramp {0.0 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.0}] dv dt
    format "%.3f %.2f" $dv [expr {$dt * 1e12}]
} {0.600 3.00}

test ibis-2 {a falling edge gives a positive swing and the same time} {
    lassign [ibis::ramp {0.7 0.63 0.56 0.49 0.42 0.35 0.28 0.21 0.14 0.07 0.0}] dv dt
    format "%.3f %.2f" $dv [expr {$dt * 1e12}]
} {0.420 3.00}

test ibis-3 {a slower edge takes twice as long} {
    lassign [ibis::ramp {0.0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0}] dv dt
    format "%.3f %.2f" $dv [expr {$dt * 1e12}]
} {0.600 6.00}

test ibis-4 {a flat waveform is refused} -body {
    ibis::ramp {0.3 0.3 0.3 0.3}
} -returnCodes error -match glob -result {*never crosses*}

# CORNERS
test ibis-5 {corners come from the locked limits} {
    set found [ibis::read_corners [file join $ibis::root signoff lane.limits.toml]]
    list [dict get $found ss process] [dict get $found ss vdd] [dict get $found ss temp] \
        [dict get $found ss rscale] [dict get $found ff cscale] [dict get $found tt cwire]
} {ss 0.665 100 1.15 0.85 1.5e-16}

test ibis-6 {a missing corner is refused} -body {
    ibis::read_corners [file join $ibisCases limits_no_ss.toml]
} -returnCodes error -match glob -result {*has no corner 'ss'*}

test ibis-7 {a corner parameter that is not a number is refused} -body {
    ibis::read_corners [file join $ibisCases limits_bad_param.toml]
} -returnCodes error -match glob -result {*'cscale = one' is not a number*}

test ibis-8 {a missing limits file is refused} -body {
    ibis::read_corners [file join $ibisCases absent.toml]
} -returnCodes error -match glob -result {*cannot read*}

# NETLIST
test ibis-9 {kit devices lose w and become N devices} {
    ibis::kit_netlist "M1 d g s b pmos_lvt w=0 l=20n nfin=4 m=1\nR1 a b {80*rscale} m=1\nN2 d g s b nmos_lvt w=0 l=20n nfin=3"
} "N1 d g s b pmos_lvt l=20n nfin=4 m=1\nR1 a b {80*rscale} m=1\nN2 d g s b nmos_lvt l=20n nfin=3"

# SWEEP TABLES
# 40 ohm down, 50 ohm up, and the pad cell leaking 1 mA to vdd and 2 mA to
# ground, which the driver tables must lose.
proc write_sweeps {folder rows} {
    file mkdir $folder
    set ground {}
    set power {}
    for {set k 0} {$k < $rows} {incr k} {
        set v [ibis::grid_voltage $k]
        lappend ground [format "%.6e %.6e %.6e %.6e" $v [expr {$v / 40.0 + 3e-3}] 1e-3 2e-3]
        lappend power [format "%.6e %.6e %.6e %.6e" $v [expr {-$v / 50.0 + 3e-3}] 1e-3 2e-3]
    }
    ibis::write_file [file join $folder ground.txt] [join $ground \n]\n
    ibis::write_file [file join $folder power.txt] [join $power \n]\n
}

test ibis-10 {driver tables lose the pad cell's current, clamps keep their own rail} -setup {
    set ibis::work [makeDirectory ibis_sweeps]
    write_sweeps [file join $ibis::work tt] $ibis::gridPoints
} -body {
    set tables [ibis::sweep_tables tt]
    set k 30
    list [format %.4f [ibis::grid_voltage $k]] \
        [format %.6f [lindex [dict get $tables pulldown] $k]] [format %.6f [lindex [dict get $tables pullup] $k]] \
        [format %.4f [lindex [dict get $tables gnd_clamp] $k]] [format %.4f [lindex [dict get $tables power_clamp] $k]]
} -cleanup {
    removeDirectory ibis_sweeps
} -result {0.0000 0.000000 0.000000 0.0020 0.0010}

test ibis-11 {a short sweep is refused} -setup {
    set ibis::work [makeDirectory ibis_short]
    write_sweeps [file join $ibis::work tt] 90
} -body {
    ibis::sweep_tables tt
} -cleanup {
    removeDirectory ibis_short
} -returnCodes error -match glob -result {*holds 90 rows, not 91*}

cleanupTests
