set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib flow_report.tcl]

# Every message goes to stdout, because signoff takes anything on stderr as a failure.
proc fail {message} {
    puts "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Children's CPU seconds, user and system, of every process this one has waited for.
proc child_cpu_seconds {} {
    set stat [read_text /proc/self/stat]
    set fields [lrange [split [string range $stat [expr {[string last ")" $stat] + 2}] end]] 11 14]
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 2] + [lindex $fields 3]) / double($ticks)}]
}

foreach name {SIGNOFF_DIR FLOW_HOME} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set work [file join $dir orfs]
set config [file join $root flow config.mk]
set sdc [file join $root flow norvane_top.sdc]
set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$work]

# FLOW_CORES may lower the core count while other jobs share the machine.
set cores [exec nproc]
if {[info exists env(FLOW_CORES)] && $env(FLOW_CORES) ne ""} {
    set cores $env(FLOW_CORES)
}

# Yosys's abc hangs under a long TMPDIR.
set env(TMPDIR) /tmp

# FLOW
# Only the stock steps up to the final report run. The flow's `make lvs`
# fails on this platform as installed, so it is never called.
set started [clock milliseconds]
set cpu_before [child_cpu_seconds]
if {[catch {exec {*}$make NUM_CORES=$cores >& [file join $dir flow.log]}]} {
    fail "the flow stopped, see [file join $dir flow.log]"
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
set cpu [expr {[child_cpu_seconds] - $cpu_before}]

set results [file join $work results asap7 norvane base]
set logs [file join $work logs asap7 norvane base]
foreach name {6_final.odb 6_final.spef 6_final.sdc 6_final.gds} {
    if {![file exists [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# ROUTE
if {[catch {
    set route_violations [flow_report::metric [read_text [file join $logs 5_2_route.json]] detailedroute__route__drc_errors]
} message]} {
    fail $message
}

# DERATE
# Read from the SDC that the flow wrote with its final database, which is
# what its own timing used.
if {[catch {set derate [flow_report::derate_pct [read_text [file join $results 6_final.sdc]]]} message]} {
    fail $message
}

# TIMING AT EACH CORNER
# One corner's Liberty a session, so no clock latency mixes the two corners.
# The committed SDC is read, not the flow's written copy, because the copy
# once came back with the crossing exceptions cut short; timing the final
# layout against what was committed catches that.
proc library_files {corner} {
    global make
    set variable [string toupper $corner]_LIB_FILES
    if {[catch {exec {*}$make print-$variable 2>@1} text]
        || ![regexp -line "^$variable: (.+)$" $text -> files]} {
        fail "the flow gave no $variable"
    }
    return $files
}

# Power is the flow's vectorless estimate. Cells count every instance but
# the well taps, fillers and decaps.
# The SDC counts the core ports from the tree's mean arrival, which it
# reads only with the parasitics in and clock_tree_built set.
set session {
read_db @ODB@
read_spef @SPEF@
set ::clock_tree_built 1
read_sdc @SDC@
set_propagated_clock [all_clocks]
set_cmd_units -time ps
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_design_area
puts "norvane power_w [lindex [sta::design_power [sta::cmd_scene]] 3]"

set block [ord::get_db_block]
set core [$block getCoreArea]
puts "norvane core_area_um2 [expr {double([$core dx]) * [$core dy] / [$block getDbUnitsPerMicron] ** 2}]"
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} { incr cells }
}
puts "norvane cells $cells"

report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
}

foreach corner {slow fast} {
    set script [file join $dir timing_$corner.tcl]
    set channel [open $script w]
    foreach library [library_files $corner] {
        puts $channel [list read_liberty $library]
    }
    puts $channel [string map [list @ODB@ [list [file join $results 6_final.odb]] @SDC@ [list $sdc] \
        @SPEF@ [list [file join $results 6_final.spef]]] $session]
    close $channel

    set log [file join $dir timing_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $log}]} {
        fail "timing at the $corner corner stopped, see $log"
    }
    set text [read_text $log]
    if {[catch {
        set setup($corner) [flow_report::worst_slack $text max]
        set hold($corner) [flow_report::worst_slack $text min]
        set power($corner) [flow_report::tagged $text power_w]
        lassign [flow_report::design_area $text] cell_area utilisation
        set core_area [flow_report::tagged $text core_area_um2]
        set cells [flow_report::tagged $text cells]
    } message]} {
        fail "$corner: $message"
    }
}

# FIGURES
puts [format "route_violations = %d" [expr {int($route_violations)}]]
puts [format "derate_pct = %.2f" $derate]
foreach corner {slow fast} {
    puts [format "setup_slack_%s_ps = %.2f" $corner $setup($corner)]
    puts [format "hold_slack_%s_ps = %.2f" $corner $hold($corner)]
}
foreach corner {slow fast} {
    puts [format "power_%s_mw = %.2f" $corner [expr {1000.0 * $power($corner)}]]
}
puts [format "core_area_um2 = %.0f" $core_area]
puts [format "cell_area_um2 = %.0f" $cell_area]
puts [format "utilisation_pct = %.1f" $utilisation]
puts [format "cells = %d" [expr {int($cells)}]]
puts [format "flow_cores = %d" $cores]
puts [format "flow_wall_s = %.0f" $wall]
puts [format "flow_cpu_s = %.0f" $cpu]
