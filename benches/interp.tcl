source [file join [file dirname [file normalize [info script]]] lib interp_measure.tcl]
source [file join [file dirname [file normalize [info script]]] lib code.tcl]
source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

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
# With a 4 ps ceiling on the internal step, ngspice stopped at ff with "timestep too small"
# a few hundred ps into the probe run, so the ceiling is 2 ps.
set max_step 2.0
set threshold_stop 2200.0
set threshold_start 1000.0
set threshold_cycles 8
set threshold_steps 8
set threshold_nets {clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 ckd ckdb cke ckeb}

# Gate charge of one interpolator clock input a net, measured on the piin cell
# by benches/blocks/piin.sp at each corner.
set pieqInput {ss 2.75f tt 3.13f ff 3.69f}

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

# Each slicer clock carries its slicer. The phase detector and deserialiser clocks carry their
# flops' clock pins, each an inverter of 4 + 4 fins (the clock fins of one dff) with one wire
# on each side. deser4 has 7 flops on ckd and 24 on ckdb, and each sepd 5 flops and a latch,
# so dclkd0 gets one pin spare. dclkd0 also drives the divider that makes ck2.
set flop_pins {dclkd0 8 dclkd1 24 dclke0 6 dclke1 6}

proc clock_loads {} {
    global flop_pins
    set text "\n* SLICER AND DESERIALISER CLOCK LOADS\n"
    foreach name {clkd0 clke0 clkd1 clke1} {
        append text "cslicer_$name $name 0 {4f*cscale}\n"
    }
    foreach {name pins} $flop_pins {
        set fins [expr {4 * $pins}]
        append text "nload_n_$name ${name}_pins $name 0 0 nmos_rvt l=20n nfin=$fins\n"
        append text "nload_p_$name ${name}_pins $name vbench vbench pmos_rvt l=20n nfin=$fins\n"
        append text "cload_$name $name 0 {$pins*cwire}\n"
        append text "cpins_$name ${name}_pins 0 {$pins*cwire}\n"
    }
    append text "\n* RECEIVE DIVIDER STAND-IN\n"
    append text "xdivide4 ck4 dclkd0 ck4_q ck4 vbench 0 dff\n"
    append text "xdivide2 ck2 ck4 ck2_q ck2 vbench 0 dff\n"
    return $text
}

# The interpolator sits on the farthest taps of the two distributions, as in the lane, and
# the other fifteen lanes hang on the rest as equivalent inputs. Each distribution is trimmed
# to what drives tap 15 and two stages of load beyond, which is the whole far spine and the
# near spine's launch repeater and first stage. The inputs of the dropped taps stay on
# undriven nets. The distribution has its own supply, so the energy figure stays that of pi,
# pibias and ckbuf.
proc distribution {} {
    global env
    set text "\n* SIXTEEN-LANE DISTRIBUTION\n"
    append text [spice::trimmed_cell $env(SIGNOFF_NETLIST) ckdist {tap15 tap15b} {vdd vss} 2]\n
    foreach {side plus minus} {i cki ckib q ckq ckqb} {
        set taps {}
        for {set tap 0} {$tap < 15} {incr tap} {
            lappend taps $side$tap ${side}${tap}b
        }
        append text "xd$side $plus $minus [join $taps { }] $side ${side}b vdist 0 ckdist_trimmed\n"
    }
    # the equivalent input of spice/ckpath.sp (pieq) at this corner
    if {![dict exists $::pieqInput $env(SIGNOFF_CORNER)]} {
        error "no equivalent interpolator input for corner '$env(SIGNOFF_CORNER)'"
    }
    set input [dict get $::pieqInput $env(SIGNOFF_CORNER)]
    for {set tap 0} {$tap < 15} {incr tap} {
        foreach net [list i$tap i${tap}b q$tap q${tap}b] {
            append text "cin_$net $net 0 $input\n"
        }
    }
    return $text
}

proc write_deck {path stop times codes data} {
    global env clock_delay clock_edge period sample max_step
    set high [expr {$period / 2 - $clock_edge}]
    set deck "interpolator bench\n"
    append deck ".include $env(SIGNOFF_HEADER)\n"
    append deck ".include $env(SIGNOFF_NETLIST)\n"
    append deck ".option klu\n"
    append deck "vdut vdut 0 {vdd}\n"
    append deck "vbench vbench 0 {vdd}\n"
    append deck "vdist vdist 0 {vdd}\n"
    append deck "\n* QUADRATURE CLOCKS\n"
    foreach {name delay} [list cki 0 ckq [expr {$period / 4}] ckib [expr {$period / 2}] ckqb [expr {3 * $period / 4}]] {
        set start [expr {$clock_delay + $delay}]
        append deck "v$name ${name}_source 0 pulse(0 {vdd} [ps $start] [ps $clock_edge] [ps $clock_edge] [ps $high] [ps $period])\n"
        append deck "r$name ${name}_source $name 100\n"
    }
    append deck [distribution]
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
    append deck [clock_loads]
    append deck "\n.control\n"
    append deck "tran [ps $sample] [ps $stop] 0 [ps $max_step] uic\n"
    append deck "meas tran supply avg i(vdut) from=[ps [expr {$stop / 4}]] to=[ps $stop]\n"
    append deck "linearize v(clkd0) v(clke0) v(ck2) v(ckd) v(ckdb) v(cke) v(ckeb) v(xpi.sum_d) v(xpi.sum_db) v(clkd1) v(clke1)\n"
    append deck "set wr_singlescale\n"
    append deck "wrdata $data v(clkd0) v(clke0) v(ck2) v(ckd) v(ckdb) v(cke) v(ckeb) v(xpi.sum_d) v(xpi.sum_db) v(clkd1) v(clke1)\n"
    append deck ".endc\n.end\n"
    set file [open $path w]
    puts -nonewline $file $deck
    close $file
}

# CPU seconds of the ngspice run, from the shell's account of its children.
proc run_ngspice {deck log} {
    if {[catch {exec sh -c {ngspice -b "$1" > "$2" 2>&1; status=$?; times; exit $status} sh $deck $log} account]} {
        fail "ngspice failed, see $log"
    }
    set lines [split [string trim $account] \n]
    if {![regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} [lindex $lines end] -> user_m user_s system_m system_s]} {
        fail "no CPU account for $deck"
    }
    return [expr {60 * $user_m + $user_s + 60 * $system_m + $system_s}]
}

proc read_log {log} {
    set file [open $log]
    set text [read $file]
    close $file
    if {[regexp -nocase {simulation interrupted|timestep too small|singular matrix|error:} $text line]} {
        fail "ngspice reported '$line' in $log"
    }
    return $text
}

proc simulate {name stop times codes} {
    global directory
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set data [file join $directory $name.txt]
    file delete -force $data
    write_deck $deck $stop $times $codes $data
    set seconds [run_ngspice $deck $log]
    set text [read_log $log]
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
        foreach key {clkd0 clke0 ck2 ckd ckdb cke ckeb sum_d sum_db clkd1 clke1} value [lrange $row 1 end] {
            lappend columns($key) $value
        }
    }
    close $file
    if {![info exists columns(time)] || [lindex $columns(time) end] < $stop - 1.0} {
        fail "$name stopped early"
    }
    return [list [array get columns] $supply $seconds]
}

# Sines at the mixer's common mode behind a copy of its output network (load resistor and
# summing capacitor, then the output resistor and capacitor), so ckbuf sees the source
# impedance of pi. E trails D by a quarter period, as in pi.
proc write_threshold_deck {path source_amplitude common data} {
    global env sample threshold_stop max_step
    set deck "clock buffer threshold\n"
    append deck ".include $env(SIGNOFF_HEADER)\n"
    append deck ".include $env(SIGNOFF_NETLIST)\n"
    append deck ".option klu\n"
    append deck "vdut vdut 0 {vdd}\n"
    append deck "vbench vbench 0 {vdd}\n"
    append deck "\n* MIXER OUTPUT STAND-IN\n"
    foreach {name phase} {ckd 0 ckdb 180 cke -90 ckeb 90} {
        append deck "v$name ${name}_source 0 sin([format %.5f $common] [format %.6f $source_amplitude] 8g 0 0 $phase)\n"
        append deck "r${name}_load ${name}_source ${name}_sum {950*rscale}\n"
        append deck "c${name}_sum ${name}_sum 0 {38f*cscale}\n"
        append deck "r${name}_out ${name}_sum $name {2k*rscale}\n"
        append deck "c${name}_out $name 0 {4f*cscale}\n"
        append deck "c${name}_wire $name 0 {cwire}\n"
    }
    append deck "\n* CLOCK BUFFER\n"
    append deck "xbuf ckd ckdb cke ckeb clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 vdut 0 ckbuf\n"
    append deck [clock_loads]
    set probes [lmap name $::threshold_nets {format v(%s) $name}]
    append deck "\n.control\n"
    append deck "tran [ps $sample] [ps $threshold_stop] 0 [ps $max_step] uic\n"
    append deck "linearize [join $probes { }]\n"
    append deck "set wr_singlescale\n"
    append deck "wrdata $data [join $probes { }]\n"
    append deck ".endc\n.end\n"
    set file [open $path w]
    puts -nonewline $file $deck
    close $file
}

# One threshold run: 1 when every clock output swings fully in every cycle of the window.
# The input amplitude measured at ckbuf is kept for each source amplitude.
proc threshold_run {source_amplitude} {
    global directory vdd period common threshold_start threshold_cycles threshold_nets threshold_inputs threshold_seconds
    set name threshold[dict size $threshold_inputs]
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set data [file join $directory $name.txt]
    file delete -force $data
    write_threshold_deck $deck $source_amplitude $common $data
    set threshold_seconds [expr {$threshold_seconds + [run_ngspice $deck $log]}]
    read_log $log
    if {![file exists $data]} {
        fail "ngspice wrote no waveform for $name"
    }
    array set columns {}
    set file [open $data]
    while {[gets $file row] >= 0} {
        if {![string is double -strict [lindex $row 0]]} {
            continue
        }
        lappend columns(time) [expr {[lindex $row 0] * 1e12}]
        foreach key $threshold_nets value [lrange $row 1 end] {
            lappend columns($key) $value
        }
    }
    close $file
    set end [expr {$threshold_start + $threshold_cycles * $period}]
    set input [expr {max([interp::amplitude $columns(time) $columns(ckd) $columns(ckdb) $threshold_start $end],
                         [interp::amplitude $columns(time) $columns(cke) $columns(ckeb) $threshold_start $end])}]
    set pass 1
    foreach output {clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1} {
        set good [interp::full_toggles $columns(time) $columns($output) $period $threshold_start $threshold_cycles \
            [expr {0.2 * $vdd}] [expr {0.8 * $vdd}]]
        if {$good < $threshold_cycles} {
            set pass 0
        }
    }
    dict set threshold_inputs $source_amplitude $input
    return $pass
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

# Every slicer clock at every settled code, because the duty moves with the mixer amplitude.
set duties {}
for {set n 0} {$n < 64} {incr n} {
    set start [expr {[lindex $effective $n] + $settle}]
    set end [lindex $effective [expr {$n + 1}]]
    foreach name {clkd0 clke0 clkd1 clke1} {
        lappend duties [interp::duty [window time $start $end] [window $name $start $end] [expr {$vdd / 2}] $start $end]
    }
}
puts [format "duty_min_pct = %.1f" [expr {100 * [interp::smallest $duties]}]]
puts [format "duty_max_pct = %.1f" [expr {100 * [interp::largest $duties]}]]

# CLOCK BUFFER THRESHOLD

# The smallest input that still toggles every clock output in every cycle, with its real
# loads, is bisected on a separate deck between zero and twice the worst-code amplitude.
set worst [interp::smallest $swing]
set levels {}
for {set n 0} {$n < 64} {incr n} {
    set start [expr {[lindex $effective $n] + $settle}]
    set end [lindex $effective [expr {$n + 1}]]
    foreach plus [window ckd $start $end] minus [window ckdb $start $end] {
        lappend levels [expr {($plus + $minus) / 2}]
    }
}
set common [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]
puts [format "common_mv = %.1f" [expr {1000 * $common}]]

set threshold_inputs {}
set threshold_seconds 0.0
threshold_run $worst
set gain [expr {[dict get $threshold_inputs $worst] / $worst}]
set top [expr {2 * $worst / $gain}]
if {[threshold_run $top]} {
    set found [interp::bisect 0.0 $top $threshold_steps threshold_run]
    set threshold [dict get $threshold_inputs $found]
} else {
    puts stderr "interp: ckbuf misses cycles even at twice the worst-code amplitude, so the margin printed is an upper bound"
    set threshold [dict get $threshold_inputs $top]
}
puts [format "ckbuf_threshold_mv = %.2f" [expr {1000 * $threshold}]]
puts [format "ckbuf_margin = %.3f" [expr {$worst / $threshold}]]
puts [format "threshold_cpu_s = %.1f" $threshold_seconds]

# ENERGY

if {![string is double -strict $supply]} {
    fail "supply current not measured"
}
puts [format "power_mw = %.3f" [expr {-$supply * $vdd * 1e3}]]
puts [format "energy_pj_bit = %.4f" [expr {-$supply * $vdd / 16e9 * 1e12}]]
puts [format "cpu_s = %.1f" [expr {$probe_seconds + $seconds + $threshold_seconds}]]
