package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib flow_report.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc percent {value} { format %.4f $value }

# DERATE
test flow-derate-1 {written SDC with a global derate and an instance derate} {
    percent [flow_report::derate_pct [case flow_final.sdc]]
} 5.0000

test flow-derate-2 {a 10 % derate reads as 10, not 5 or 20} {
    percent [flow_report::derate_pct "set_timing_derate -early 0.90\nset_timing_derate -late 1.10"]
} 10.0000

test flow-derate-3 {the smaller side wins, early smaller} {
    percent [flow_report::derate_pct "set_timing_derate -early 0.97\nset_timing_derate -late 1.10"]
} 3.0000

test flow-derate-4 {the smaller side wins, late smaller} {
    percent [flow_report::derate_pct "set_timing_derate -late 1.03\nset_timing_derate -early 0.90"]
} 3.0000

test flow-derate-5 {early and late swapped give a negative margin} {
    percent [flow_report::derate_pct "set_timing_derate -early 1.05\nset_timing_derate -late 0.95"]
} -5.0000

test flow-derate-6 {cells alone leave the nets underated} {
    percent [flow_report::derate_pct "set_timing_derate -cell_delay -early 0.95\nset_timing_derate -cell_delay -late 1.05"]
} 0.0000

test flow-derate-7 {cell and net lines, split over continuation lines} {
    percent [flow_report::derate_pct [join {
        "set_timing_derate -cell_delay -early\\"
        "    0.9400"
        "set_timing_derate -cell_delay -late 1.0600"
        "set_timing_derate -net_delay -early 0.9300"
        "set_timing_derate -net_delay -late\\"
        "    1.0700"
    } \n]]
} 6.0000

test flow-derate-8 {a later command replaces an earlier one} {
    percent [flow_report::derate_pct "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\nset_timing_derate -late 1.01"]
} 1.0000

test flow-derate-9 {the clock paths count too} {
    percent [flow_report::derate_pct "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\nset_timing_derate -clock -late 1.02"]
} 2.0000

test flow-derate-10 {an instance derate alone is no global derate} {
    percent [flow_report::derate_pct "set_timing_derate -late 1.20 \[get_cells {u1}\]\nset_timing_derate -early 0.80 \[get_cells {u1}\]"]
} 0.0000

test flow-derate-11 {an SDC with no derate reads as none} {
    percent [flow_report::derate_pct "create_clock -name clk -period 1000 \[get_ports clk\]"]
} 0.0000

test flow-derate-12 {a garbled factor fails} -body {
    flow_report::derate_pct "set_timing_derate -early 0.95x"
} -returnCodes error -match glob -result {*'0.95x', not a finite number*}

test flow-derate-13 {a derate that names no side fails} -body {
    flow_report::derate_pct "set_timing_derate 1.05"
} -returnCodes error -match glob -result {*exactly one of -early and -late*}

test flow-derate-14 {an unknown option fails} -body {
    flow_report::derate_pct "set_timing_derate -early -static 0.95"
} -returnCodes error -match glob -result {*unknown derate option '-static'*}

# WORST SLACK
test flow-slack-1 {setup and hold from one report, signs kept} {
    set text [case flow_slack.log]
    list [flow_report::worst_slack $text max] [flow_report::worst_slack $text min]
} {12.34 -3.50}

test flow-slack-2 {a report without the line fails} -body {
    flow_report::worst_slack "worst slack max 12.0" min
} -returnCodes error -match glob -result {*found 0*}

test flow-slack-3 {two lines for one side fail} -body {
    flow_report::worst_slack "worst slack max 12.0\nworst slack max 3.0" max
} -returnCodes error -match glob -result {*found 2*}

test flow-slack-4 {an unconstrained design (INF) fails} -body {
    flow_report::worst_slack "worst slack max INF" max
} -returnCodes error -match glob -result {*not a finite number*}

test flow-slack-5 {a garbled value fails} -body {
    flow_report::worst_slack "worst slack min -3.5ps" min
} -returnCodes error -match glob -result {*'-3.5ps', not a finite number*}

# SESSION LINES
test flow-session-1 {power, core area and cells from the session} {
    set text [case flow_slack.log]
    list [flow_report::tagged $text power_w] [flow_report::tagged $text core_area_um2] [flow_report::tagged $text cells]
} {0.04894517734646797 22828.76622 101417}

test flow-session-3 {a missing tagged line fails} -body {
    flow_report::tagged [case flow_slack.log] leakage_w
} -returnCodes error -match glob -result {*found 0*}

test flow-session-4 {a tagged value that is not a number fails} -body {
    flow_report::tagged "norvane cells many" cells
} -returnCodes error -match glob -result {*'many', not a finite number*}

# METRICS
test flow-metric-1 {fields of the final metrics} {
    set text [case flow_metrics.json]
    list [flow_report::metric $text finish__design__instance__count__stdcell] \
        [flow_report::metric $text finish__design__instance__utilization] \
        [flow_report::metric $text detailedroute__route__drc_errors]
} {91234 0.507 0}

test flow-metric-2 {a key is matched whole, not as a prefix} -body {
    flow_report::metric [case flow_metrics.json] finish__design__instance__count
} -returnCodes error -match glob -result {*no metric finish__design__instance__count*}

test flow-metric-3 {a missing metric fails} -body {
    flow_report::metric [case flow_metrics.json] finish__timing__hold__ws
} -returnCodes error -match glob -result {*no metric*}

test flow-metric-4 {a value that is not a number fails} -body {
    flow_report::metric [case flow_metrics.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {*'N/A', not a finite number*}

test flow-metric-5 {an empty file fails} -body {
    flow_report::metric "" detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*no metric*}

# STAGE TIME

test flow-elapsed-1 {minutes and seconds, as a step's log ends} {
    flow_report::elapsed_s "\[INFO\] done\nElapsed time: 3:00.42\[h:\]min:sec. CPU time: user 963.28 sys 38.04 (554%). Peak memory: 3984160KB.\n"
} 180.42

test flow-elapsed-2 {under a minute reads as seconds, not minutes} {
    flow_report::elapsed_s "Elapsed time: 0:11.51\[h:\]min:sec. CPU time: user 10.90 sys 0.72 (100%).\n"
} 11.51

test flow-elapsed-3 {hours, minutes and seconds} {
    flow_report::elapsed_s "Elapsed time: 1:02:03.50\[h:\]min:sec. CPU time: user 1 sys 1 (1%).\n"
} 3723.5

test flow-elapsed-4 {a log without the line fails} -body {
    flow_report::elapsed_s "\[INFO DRT-0195\] Start 0th optimization iteration.\n"
} -returnCodes error -match glob -result {*found 0*}

test flow-elapsed-5 {two lines in one log fail} -body {
    flow_report::elapsed_s "Elapsed time: 0:01.00\[h:\]min:sec.\nElapsed time: 0:02.00\[h:\]min:sec.\n"
} -returnCodes error -match glob -result {*found 2*}

test flow-elapsed-6 {a garbled time fails} -body {
    flow_report::elapsed_s "Elapsed time: 1:2:3:4\[h:\]min:sec.\n"
} -returnCodes error -match glob -result {*not \[h:\]min:sec*}

test flow-stage-1 {logs by stage, the global and the detailed route apart} {
    lmap log {1_2_yosys.log 2_4_floorplan_pdn.log 3_3_place_gp.log 4_1_cts.log 5_1_grt.log 5_2_route.log 6_report.log generate_abstract.log} {
        flow_report::stage /run/logs/$log
    }
} {synthesis floorplan placement clock_tree global_route detailed_route finish finish}

test flow-stage-2 {a log of no known step fails} -body {
    flow_report::stage /run/logs/7_extra.log
} -returnCodes error -match glob -result {*no stage for the log 7_extra.log*}

cleanupTests
