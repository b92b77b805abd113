source [file join [file dirname [file normalize [info script]]] lib interp_measure.tcl]
source [file join [file dirname [file normalize [info script]]] lib code.tcl]

set directory $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# TIMING, ps
set period 125.0
set step_nominal [expr {$period / 64}]
set clock_delay 20.0
set clock_edge 8.0
set reference [expr {$clock_delay + $clock_edge / 2}]
set code_time 500.0
set line_edge 10.0
set settle 230.0
set probe_stop 1600.0
set sample 0.25

# One step at a time through all 64 codes and back to 0, so the sweep also crosses every
# quadrant boundary and the wrap with the clocks running.
set sequence {}
for {set code 0} {$code < 64} {incr code} {
    lappend sequence $code
}
lappend sequence 0
set boundary_steps {{15 16} {31 32} {47 48} {63 64}}

proc fail {message} {
    puts stderr "interp: $message"
    exit 1
}

proc ps {value} {
    format %.3fp $value
}

# DECK

# The divider stand-in uses the kit flop, which no cell of this bench pulls in. Copy its
# subcircuits from the kit netlist with the transistors renamed for the OSDI models.
proc kit_cell {name} {
    global env
    set path [file join $env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_R.sp]
    set file [open $path]
    set text [read $file]
    close $file
    set result ""
    set keep 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> subckt]} {
            set keep [expr {$subckt eq $name || [string match "PM_${name}%*" $subckt]}]
        }
        if {!$keep} {
            continue
        }
        if {[regexp {^M\S+\s} $line]} {
            regsub -nocase {\sW=\S+} $line {} line
            set line "N$line"
        }
        append result $line \n
        if {[regexp -nocase {^\.ends} $line]} {
            set keep 0
        }
    }
    if {$result eq ""} {
        fail "kit cell $name not found in $path"
    }
    return $result
}

proc line_sources {times codes} {
    global vdd line_edge
    set names {}
    for {set j 0} {$j < 16} {incr j} {
        lappend names therm$j
    }
    lappend names sign0 sign1
    set levels {}
    foreach code $codes {
        lappend levels [code::lines $code]
    }
    set text ""
    set index -1
    foreach name $names {
        incr index
        set previous [lindex $levels 0 $index]
        set points [list 0 [expr {$previous * $vdd}]]
        foreach time [lrange $times 1 end] level [lrange $levels 1 end] {
            set value [lindex $level $index]
            if {$value != $previous} {
                lappend points [ps [expr {$time - $line_edge / 2}]] [expr {$previous * $vdd}]
                lappend points [ps [expr {$time + $line_edge / 2}]] [expr {$value * $vdd}]
                set previous $value
            }
        }
        append text "v$name ${name}_source 0 pwl([join $points { }])\n"
        append text "r$name ${name}_source $name 1k\n"
    }
    return $text
}

proc write_deck {path stop times codes data} {
    global env clock_delay clock_edge period sample
    set high [expr {$period / 2 - $clock_edge}]
    set deck "interpolator bench\n"
    append deck ".include $env(SIGNOFF_HEADER)\n"
    append deck ".include $env(SIGNOFF_NETLIST)\n"
    append deck ".option klu\n"
    append deck "vdut vdut 0 {vdd}\n"
    append deck "vbench vbench 0 {vdd}\n"
    append deck "\n* QUADRATURE CLOCKS\n"
    foreach {name delay} [list i 0 q [expr {$period / 4}] ib [expr {$period / 2}] qb [expr {3 * $period / 4}]] {
        set start [expr {$clock_delay + $delay}]
        append deck "v$name ${name}_source 0 pulse(0 {vdd} [ps $start] [ps $clock_edge] [ps $clock_edge] [ps $high] [ps $period])\n"
        append deck "r$name ${name}_source $name 100\n"
    }
    append deck "\n* CODE LINES\n"
    append deck [line_sources $times $codes]
    append deck "\n* INTERPOLATOR\n"
    set therm {}
    for {set j 0} {$j < 16} {incr j} {
        lappend therm therm$j
    }
    append deck "xbias vbn vdut 0 pibias\n"
    append deck "xpi i ib q qb [join $therm { }] sign0 sign1 ck2 vbn ckd ckdb cke ckeb vdut 0 pi\n"
    append deck "xbuf ckd ckdb cke ckeb clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 vdut 0 ckbuf\n"
    append deck "\n* SLICER AND DESERIALISER CLOCK LOADS\n"
    foreach name {clkd0 clke0 clkd1 clke1} {
        append deck "cslicer_$name $name 0 {4f*cscale}\n"
    }
    append deck "nload_n0 0 dclkd0 0 0 nmos_rvt l=20n nfin=4\n"
    append deck "nload_p0 vbench dclkd0 vbench vbench pmos_rvt l=20n nfin=4\n"
    append deck "nload_n1 0 dclkd1 0 0 nmos_rvt l=20n nfin=6\n"
    append deck "nload_p1 vbench dclkd1 vbench vbench pmos_rvt l=20n nfin=6\n"
    append deck "\n* RECEIVE DIVIDER STAND-IN\n"
    append deck [kit_cell DFFHQNx1_ASAP7_75t_R]
    append deck "xdivide4 0 vbench dclkd0 ck4 ck4 DFFHQNx1_ASAP7_75t_R\n"
    append deck "xdivide2 0 vbench ck4 ck2 ck2 DFFHQNx1_ASAP7_75t_R\n"
    append deck "\n.control\n"
    append deck "tran [ps $sample] [ps $stop] 0 4p uic\n"
    append deck "meas tran supply avg i(vdut) from=[ps [expr {$stop / 4}]] to=[ps $stop]\n"
    append deck "linearize v(clkd0) v(clke0) v(ck2) v(ckd) v(ckdb) v(cke) v(ckeb) v(xpi.sum_d) v(xpi.sum_db)\n"
    append deck "set wr_singlescale\n"
    append deck "wrdata $data v(clkd0) v(clke0) v(ck2) v(ckd) v(ckdb) v(cke) v(ckeb) v(xpi.sum_d) v(xpi.sum_db)\n"
    append deck ".endc\n.end\n"
    set file [open $path w]
    puts -nonewline $file $deck
    close $file
}

proc simulate {name stop times codes} {
    global directory
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set data [file join $directory $name.txt]
    file delete -force $data
    write_deck $deck $stop $times $codes $data
    set started [clock milliseconds]
    if {[catch {exec ngspice -b $deck >& $log}]} {
        fail "ngspice failed, see $log"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set file [open $log]
    set text [read $file]
    close $file
    if {[regexp -nocase {simulation interrupted|timestep too small|singular matrix|error:} $text line]} {
        fail "ngspice reported '$line' in $log"
    }
    if {![file exists $data]} {
        fail "ngspice wrote no waveform for $name"
    }
    set supply {}
    regexp {supply\s*=\s*(\S+)} $text -> supply
    array set columns {}
    set file [open $data]
    while {[gets $file row] >= 0} {
        if {![string is double -strict [lindex $row 0]]} {
            continue
        }
        lappend columns(time) [expr {[lindex $row 0] * 1e12}]
        foreach key {clkd0 clke0 ck2 ckd ckdb cke ckeb sum_d sum_db} value [lrange $row 1 end] {
            lappend columns($key) $value
        }
    }
    close $file
    if {![info exists columns(time)] || [lindex $columns(time) end] < $stop - 1.0} {
        fail "$name stopped early"
    }
    return [list [array get columns] $supply $seconds]
}

# CK2 PHASE PROBE

# Code changes are placed halfway between ck2 rising edges, so that no line meets the
# flops' sampling edge and half a code is never taken. The probe finds where ck2 settles.
lassign [simulate probe $probe_stop {0} {0}] probe_columns probe_supply probe_seconds
array set probe $probe_columns
set ck2_edges [interp::crossings $probe(time) $probe(ck2) [expr {$vdd / 2}] rise]
set ck2_edges [lmap edge $ck2_edges {expr {$edge > 600.0 ? $edge : [continue]}}]
if {[llength $ck2_edges] == 0} {
    fail "ck2 did not start in the probe run"
}
set anchor [lindex $ck2_edges end]

# MAIN RUN

set times {0.0}
set drift 0.0
set previous_code [lindex $sequence 0]
for {set n 1} {$n < [llength $sequence]} {incr n} {
    set code [lindex $sequence $n]
    set drift [expr {$drift + [interp::signed_difference [expr {$code * $step_nominal}] [expr {$previous_code * $step_nominal}] $period]}]
    lappend times [expr {$anchor + ($n - 0.5) * $code_time + $drift}]
    set previous_code $code
}
set stop [expr {[lindex $times end] + 1.5 * $code_time}]
lassign [simulate sweep $stop $times $sequence] main_columns supply seconds
array set wave $main_columns

set clkd0_edges [interp::crossings $wave(time) $wave(clkd0) [expr {$vdd / 2}] rise]
set ck2_edges [interp::crossings $wave(time) $wave(ck2) [expr {$vdd / 2}] rise]

# The first ck2 edge after each change is where the held code moves.
set effective [list $anchor]
set margin $code_time
foreach time [lrange $times 1 end] {
    set next {}
    foreach edge $ck2_edges {
        if {$edge > $time} {
            set next $edge
            break
        }
    }
    if {$next eq {}} {
        fail "no ck2 edge after the change at $time ps"
    }
    lappend effective $next
    set before [lindex [lmap edge $ck2_edges {expr {$edge <= $time ? $edge : [continue]}}] end]
    set margin [expr {min($margin, $next - $time - $line_edge / 2)}]
    if {$before ne {}} {
        set margin [expr {min($margin, $time - $before - $line_edge / 2)}]
    }
}
lappend effective $stop

# STATIC PHASES

set phases {}
set measured 0
set missing {}
for {set n 0} {$n < 64} {incr n} {
    set start [expr {[lindex $effective $n] + $settle}]
    set end [lindex $effective [expr {$n + 1}]]
    if {[catch {interp::code_phase $clkd0_edges $reference $period $start $end} phase]} {
        lappend missing $n
        lappend phases {}
    } else {
        lappend phases $phase
        incr measured
    }
}
puts "codes = $measured"
if {$measured < 64} {
    fail "no clkd0 edge for codes $missing"
}
set repeat [interp::code_phase $clkd0_edges $reference $period [expr {[lindex $effective 64] + $settle}] [lindex $effective 65]]
set steps [interp::steps $phases $period]
puts [format "step_max_ps = %.4f" [interp::largest $steps]]
puts [format "step_min_ps = %.4f" [interp::smallest $steps]]
puts [format "repeat_error_ps = %.4f" [expr {abs([interp::signed_difference $repeat [lindex $phases 0] $period])}]]
puts [format "phase_code0_ps = %.3f" [lindex $phases 0]]

# GLITCHES

set glitch_count 0
foreach pair $boundary_steps {
    lassign $pair a b
    set start [expr {[lindex $effective $a] + $settle}]
    set end [lindex $effective [expr {$b + 1}]]
    set before [lindex $phases [lindex $sequence $a]]
    set after [lindex $phases [lindex $sequence $b]]
    incr glitch_count [interp::glitches $clkd0_edges $reference $period $start $end $before $after $step_nominal]
}
puts "glitch_edges = $glitch_count"
puts [format "retime_margin_ps = %.1f" $margin]

# SWING AND TIME CONSTANT

# Samples are on a fixed grid, so a window maps straight to an index range.
proc window {key start end} {
    global wave sample
    set origin [lindex $wave(time) 0]
    set first [expr {int(ceil(($start - $origin) / $sample))}]
    set last [expr {int(floor(($end - $origin) / $sample)) - 1}]
    return [lrange $wave($key) $first $last]
}

set swing {}
for {set n 0} {$n < 64} {incr n} {
    set start [expr {[lindex $effective $n] + $settle}]
    set end [lindex $effective [expr {$n + 1}]]
    foreach {plus minus} {ckd ckdb cke ckeb} {
        set difference [lmap p [window $plus $start $end] m [window $minus $start $end] {expr {$p - $m}}]
        lappend swing [expr {([interp::largest $difference] - [interp::smallest $difference]) / 2}]
    }
}
puts [format "swing_mv = %.1f" [expr {1000 * [interp::smallest $swing]}]]

# The two load resistors always carry the whole tail current between them, so their mean
# drop is the fully switched swing.
set start [expr {[lindex $effective 0] + $settle}]
set end [lindex $effective 64]
set drops [lmap p [window sum_d $start $end] m [window sum_db $start $end] {expr {2 * $vdd - $p - $m}}]
set full_swing [expr {[tcl::mathop::+ {*}$drops] / [llength $drops]}]
puts [format "swing_dc_mv = %.1f" [expr {1000 * $full_swing}]]

# At code 0 only the I pair switches, so the summing node sees a square current and its
# amplitude against the fully switched swing gives the node's time constant.
set start [expr {[lindex $effective 0] + $settle}]
set end [lindex $effective 1]
set sum_difference [lmap p [window sum_d $start $end] m [window sum_db $start $end] {expr {$p - $m}}]
set amplitude [expr {([interp::largest $sum_difference] - [interp::smallest $sum_difference]) / 2}]
puts [format "tau_ps = %.1f" [interp::square_tau $amplitude $full_swing $period]]

# CLOCK BUFFER

set start [expr {[lindex $effective 0] + $settle}]
set end [lindex $effective 1]
set rises [lmap edge $clkd0_edges {expr {$edge >= $start && $edge < $end ? $edge : [continue]}}]
set falls [interp::crossings [window time $start $end] [window clkd0 $start $end] [expr {$vdd / 2}] fall]
set e_rises [interp::crossings [window time $start $end] [window clke0 $start $end] [expr {$vdd / 2}] rise]
if {[llength $rises] < 2 || [llength $falls] < 1 || [llength $e_rises] < 1} {
    fail "too few clock buffer edges at code 0"
}
set high_time [expr {[lindex [lmap f $falls {expr {$f > [lindex $rises 0] ? $f : [continue]}}] 0] - [lindex $rises 0]}]
puts [format "duty_pct = %.1f" [expr {100 * $high_time / $period}]]
set low_edges [interp::crossings [window time $start $end] [window clkd0 $start $end] [expr {0.2 * $vdd}] rise]
set high_edges [interp::crossings [window time $start $end] [window clkd0 $start $end] [expr {0.8 * $vdd}] rise]
set high_edges [lmap edge $high_edges {expr {$edge > [lindex $low_edges 0] ? $edge : [continue]}}]
if {[llength $low_edges] < 1 || [llength $high_edges] < 1} {
    fail "no full clkd0 rising edge at code 0"
}
puts [format "clkd0_rise_ps = %.1f" [expr {[lindex $high_edges 0] - [lindex $low_edges 0]}]]
set lag [interp::signed_difference [interp::code_phase $e_rises $reference $period $start $end] [lindex $phases 0] $period]
puts [format "e_lag_ps = %.2f" $lag]

# ENERGY

if {![string is double -strict $supply]} {
    fail "supply current not measured"
}
puts [format "power_mw = %.3f" [expr {-$supply * $vdd * 1e3}]]
puts [format "energy_pj_bit = %.4f" [expr {-$supply * $vdd / 16e9 * 1e12}]]
puts [format "sim_s = %.1f" [expr {$probe_seconds + $seconds}]]
