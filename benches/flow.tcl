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
set top_config [file join $root flow config.mk]
set lane_config [file join $root flow lane config.mk]
set sdc [file join $root flow norvane_top.sdc]
proc flow_make {config} {
    global env work
    return [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$work]
}

# signoff runs every bench with OMP_NUM_THREADS=1, which nproc obeys, and
# the flow's routers would then run on one thread. .ci/run therefore
# passes the machine's cores in FLOW_CORES, and the flow shares them with the
# benches that run beside it.
set cores [exec nproc]
if {[info exists env(FLOW_CORES)] && $env(FLOW_CORES) ne ""} {
    set cores $env(FLOW_CORES)
}

# Yosys's abc hangs under a long TMPDIR.
set env(TMPDIR) /tmp

# FLOW
# The lane is hardened first, through its abstract (LEF and a Liberty model
# at each corner), and the top then places it sixteen times. Only the stock
# steps run. The flow's `make lvs` fails on this platform as installed, so it
# is never called. The abstract comes from the routed lane: one written
# after the lane's clock tree gave models that drove the top's hold repair
# to the resizer's buffer limit (flow-floorplan.md).
set started [clock milliseconds]
set cpu_before [child_cpu_seconds]
foreach {part config target} [list lane $lane_config generate_abstract top $top_config finish] {
    set log [file join $dir flow_$part.log]
    if {[catch {exec {*}[flow_make $config] NUM_CORES=$cores $target >& $log}]} {
        fail "the $part flow stopped, see $log"
    }
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
set cpu [expr {[child_cpu_seconds] - $cpu_before}]

set results(lane) [file join $work results asap7 norvane_lane base]
set results(top) [file join $work results asap7 norvane base]
set logs(lane) [file join $work logs asap7 norvane_lane base]
set logs(top) [file join $work logs asap7 norvane base]
foreach part {lane top} {
    foreach name {6_final.odb 6_final.v 6_final.spef 6_final.sdc 6_final.gds} {
        if {![file exists [file join $results($part) $name]]} {
            fail "the $part flow wrote no $name"
        }
    }
}

# STAGE TIMES
# Wall seconds of each stage, summed over its steps' logs.
set stage_names {synthesis floorplan placement clock_tree global_route detailed_route finish}
foreach part {lane top} {
    foreach stage $stage_names {
        set stage_s($part,$stage) 0.0
    }
    set logs_found [glob -nocomplain -directory $logs($part) *.log]
    if {[llength $logs_found] == 0} {
        fail "the $part flow left no logs in $logs($part)"
    }
    foreach log $logs_found {
        if {[catch {
            set stage [flow_report::stage $log]
            set seconds [flow_report::elapsed_s [read_text $log]]
        } message]} {
            fail "$part: $message"
        }
        set stage_s($part,$stage) [expr {$stage_s($part,$stage) + $seconds}]
    }
}

# ROUTE
# The lane's violations count once: its sixteen copies are one layout.
set route_violations 0
foreach part {lane top} {
    if {[catch {
        set count [flow_report::metric [read_text [file join $logs($part) 5_2_route.json]] detailedroute__route__drc_errors]
    } message]} {
        fail "$part: $message"
    }
    set route_violations [expr {$route_violations + $count}]
}

# DERATE
# Read from the SDCs that the flow wrote with each final database, which are
# what its own timing used; the smaller counts.
set derates {}
foreach part {lane top} {
    if {[catch {lappend derates [flow_report::derate_pct [read_text [file join $results($part) 6_final.sdc]]]} message]} {
        fail "$part: $message"
    }
}
set derate [tcl::mathfunc::min {*}$derates]

# TIMING AT EACH CORNER
# The routed top and the routed lane are read as one netlist, sixteen lanes
# each with its own parasitics, and timed flat in OpenSTA: no timing model of
# the lane stands in. One corner's Liberty a session, so no clock latency
# mixes the two corners. The committed SDC is read, not the flow's written
# copy, because a written copy once came back with the crossing exceptions
# cut short; timing the final layout against what was committed catches that.
proc library_files {corner} {
    global top_config
    set variable [string toupper $corner]_LIB_FILES
    if {[catch {exec {*}[flow_make $top_config] print-$variable 2>@1} text]
        || ![regexp -line "^$variable: (.+)$" $text -> files]} {
        fail "the flow gave no $variable"
    }
    # The lane's own timing model is left out, so its netlist is used.
    return [lsearch -all -inline -not -glob $files */lane_*.lib]
}

# Power is the vectorless estimate of the flat netlist.
# The SDC counts the core ports from the tree's mean arrival, which it
# reads only with the parasitics in and clock_tree_built set.
set session {
read_verilog @TOP_V@
read_verilog @LANE_V@
link_design norvane_top
read_spef @TOP_SPEF@
set lanes [get_cells -filter "ref_name == lane" *]
if {[llength $lanes] != 16} {
    error "norvane: [llength $lanes] lanes in the netlist, not 16"
}
foreach lane $lanes {
    read_spef -path [get_full_name $lane] @LANE_SPEF@
}
set ::clock_tree_built 1
read_sdc @SDC@
set_propagated_clock [all_clocks]
set_cmd_units -time ps
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
puts "norvane power_w [lindex [sta::design_power [sta::cmd_scene]] 3]"
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
}

# The two corners' sessions run at the same time; each writes its exit code
# beside its log.
set jobs {}
foreach corner {slow fast} {
    set script [file join $dir timing_$corner.tcl]
    set channel [open $script w]
    foreach library [library_files $corner] {
        puts $channel [list read_liberty $library]
    }
    puts $channel [string map [list \
        @TOP_V@ [list [file join $results(top) 6_final.v]] \
        @LANE_V@ [list [file join $results(lane) 6_final.v]] \
        @TOP_SPEF@ [list [file join $results(top) 6_final.spef]] \
        @LANE_SPEF@ [list [file join $results(lane) 6_final.spef]] \
        @SDC@ [list $sdc]] $session]
    close $channel
    set log [file join $dir timing_$corner.log]
    file delete $log.rc
    append jobs "( sta -no_init -no_splash -exit '$script' > '$log' 2>&1; echo \$? > '$log.rc' ) &\n"
}
append jobs "wait\n"
if {[catch {exec sh -c $jobs} message]} {
    fail "the timing sessions could not start: $message"
}
foreach corner {slow fast} {
    set log [file join $dir timing_$corner.log]
    if {![file readable $log.rc] || [string trim [read_text $log.rc]] ne "0"} {
        fail "timing at the $corner corner stopped, see $log"
    }
    set text [read_text $log]
    if {[catch {
        set setup($corner) [flow_report::worst_slack $text max]
        set hold($corner) [flow_report::worst_slack $text min]
        set power($corner) [flow_report::tagged $text power_w]
    } message]} {
        fail "$corner: $message"
    }
}

# AREA AND CELLS
# Cells count every instance but the well taps, fillers and decaps, the top's
# own and sixteen times the lane's. The cell area counts the same cells.
set census_script {
foreach part {lane top} {
    set db [odb::dbDatabase_create]
    odb::read_db $db [dict get $::paths $part]
    set block [[$db getChip] getBlock]
    set cells 0
    set area 0
    set macros 0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
        if {[$master getType] eq "BLOCK"} { incr macros; continue }
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
    }
    set nets 0
    foreach net [$block getNets] {
        if {![$net isSpecial]} { incr nets }
    }
    set buffers 0
    set port_buffers 0
    set hold_buffers 0
    foreach inst [$block getInsts] {
        if {![string match BUF* [[$inst getMaster] getName]]} continue
        incr buffers
        if {[regexp {^(input|output)\d+$} [$inst getName]]} { incr port_buffers }
        if {[string match hold* [$inst getName]]} { incr hold_buffers }
    }
    puts "norvane ${part}_nets $nets"
    puts "norvane ${part}_buffers $buffers"
    puts "norvane ${part}_port_buffers $port_buffers"
    puts "norvane ${part}_hold_buffers $hold_buffers"
    set units [$block getDbUnitsPerMicron]
    set die [$block getDieArea]
    puts "norvane ${part}_cells $cells"
    puts "norvane ${part}_macros $macros"
    puts "norvane ${part}_cell_area_um2 [expr {$area / $units ** 2}]"
    puts "norvane ${part}_die_area_um2 [expr {double([$die dx]) * [$die dy] / $units ** 2}]"
}
}
set script [file join $dir census.tcl]
set channel [open $script w]
puts $channel [list set ::paths [dict create lane [file join $results(lane) 6_final.odb] top [file join $results(top) 6_final.odb]]]
puts $channel $census_script
close $channel
set log [file join $dir census.log]
if {[catch {exec openroad -no_init -no_splash -exit $script >& $log}]} {
    fail "the cell census stopped, see $log"
}
set text [read_text $log]
if {[catch {
    foreach part {lane top} {
        foreach name {cells macros cell_area_um2 die_area_um2 nets buffers port_buffers hold_buffers} {
            set census($part,$name) [flow_report::tagged $text ${part}_$name]
        }
    }
} message]} {
    fail "census: $message"
}
if {$census(top,macros) != 16} {
    fail "the top holds $census(top,macros) lanes, not 16"
}
set cells [expr {$census(top,cells) + 16 * $census(lane,cells)}]
set cell_area [expr {$census(top,cell_area_um2) + 16 * $census(lane,cell_area_um2)}]
set die_area $census(top,die_area_um2)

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
puts [format "die_area_um2 = %.0f" $die_area]
puts [format "lane_die_area_um2 = %.0f" $census(lane,die_area_um2)]
puts [format "cell_area_um2 = %.0f" $cell_area]
puts [format "cells = %d" [expr {int($cells)}]]
puts [format "lane_cells = %d" [expr {int($census(lane,cells))}]]
puts [format "top_cells = %d" [expr {int($census(top,cells))}]]
foreach name {nets buffers port_buffers hold_buffers} {
    puts [format "top_%s = %d" $name [expr {int($census(top,$name))}]]
}
foreach part {lane top} {
    foreach stage $stage_names {
        puts [format "%s_%s_s = %.0f" $part $stage $stage_s($part,$stage)]
    }
}
puts [format "flow_cores = %d" $cores]
puts [format "flow_wall_s = %.0f" $wall]
puts [format "flow_cpu_s = %.0f" $cpu]
