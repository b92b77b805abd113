set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set period 125e-12
set ck_delay 50e-12
set ck_edge 10e-12
set runs 0

# SIMULATION

proc simulate {name body stop vectors} {
    global dir header netlist runs
    incr runs
    set deck [file join $dir $name.sp]
    set data [file join $dir $name.dat]
    file delete -force $data
    set f [open $deck w]
    puts $f "$name\n.include $header\n.include $netlist"
    # The models carry no junction leakage, so at the trim ends the stack node
    # between two off pmos of a trim NOR floats and the operating point fails
    # at ss 0 C and ff with high R and C. 1 Gohm on every node stands in for
    # that leakage; it moves no figure of the bench.
    puts $f ".option rshunt=1e9"
    puts $f $body
    puts $f ".tran 0.5p $stop"
    puts $f ".control\nset num_threads=1\nset wr_singlescale\nrun\nwrdata $data $vectors\n.endc\n.end"
    close $f
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        puts stderr "ngspice failed on $name: $message"
        exit 1
    }
    set text [read [set handle [open $log]]]
    close $handle
    if {[regexp -nocase {(timestep too small|simulation\(s\) aborted|singular matrix|error:)} $text]} {
        puts stderr "ngspice reported a failure in $name, see $log"
        exit 1
    }
    if {![file exists $data]} {
        puts stderr "no waveform from $name"
        exit 1
    }
    set columns {}
    set handle [open $data]
    while {[gets $handle line] >= 0} {
        if {[llength $line] == 0 || ![string is double [lindex $line 0]]} { continue }
        lappend columns $line
    }
    close $handle
    return $columns
}

proc column {rows index} {
    set values {}
    foreach row $rows { lappend values [lindex $row $index] }
    return $values
}

# Crossings of level in one direction (1 rising, -1 falling), linearly interpolated.
proc crossings {times values level direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$direction > 0 && $previous < $level && $v >= $level
            || $direction < 0 && $previous > $level && $v <= $level} {
            lappend found [expr {$previous_time + ($level - $previous) * ($t - $previous_time) / ($v - $previous)}]
        }
        set previous_time $t
        set previous $v
    }
    return $found
}

proc value_at {times values when} {
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach t $times v $values {
        if {$t >= $when} {
            if {$t == $previous_time} { return $v }
            return [expr {$previous + ($when - $previous_time) * ($v - $previous) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous $v
    }
    return $previous
}

# TESTBENCH

# For timing the slicer under test shares sin with three more slicers clocked a quarter
# period apart, as in the receiver, so sin carries their kickback too. Threshold searches
# leave them out to save time, because their kickback settles long before the next sample.
proc testbench {code sin_source {others 1}} {
    global period ck_delay ck_edge
    set high [expr {$period / 2 - $ck_edge}]
    set body "vsupply vdd 0 {vdd}\nvdut vdd_dut 0 {vdd}\n"
    for {set phase 0} {$phase < 4} {incr phase} {
        set delay [expr {$ck_delay + $phase * $period / 4}]
        append body "vck$phase ck_source$phase 0 pulse(0 {vdd} $delay $ck_edge $ck_edge $high $period)\n"
        append body "rck$phase ck_source$phase ck$phase 100\n"
    }
    append body "vdata data_source 0 $sin_source\nrdata data_source pad 50\n"
    append body "vref_source ref_source 0 {vdd/2}\nrref ref_source vref 1k\ncref vref 0 100f\n"
    append body "xfrontend pad vref 0 sin vdd 0 rxfe\n"
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        append body "vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]\n"
    }
    append body "xdut sin vref ck0 trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd_dut 0 slicer\n"
    set outputs {q qb}
    if {$others} {
        foreach phase {1 2 3} {
            append body "xother$phase sin vref ck$phase vdd 0 0 0 0 0 q$phase qb$phase vdd 0 slicer\n"
            lappend outputs q$phase qb$phase
        }
    }
    foreach node $outputs {
        append body "cload_$node $node 0 3f\ncwire_$node $node 0 {cwire}\n"
    }
    return $body
}

# Piecewise-linear sin with one level a cycle, changed early in the low phase. It starts
# at vref because at ff, code 63 and sin near ground the operating point failed once to
# converge, and any small change of the deck made it converge again.
proc level_source {levels} {
    global period
    set points "0 {vdd/2}"
    set previous 0
    set k 0
    foreach level $levels {
        append points " [expr {$k * $period + 5e-12}] {vdd/2+$previous} [expr {$k * $period + 15e-12}] {vdd/2+$level}"
        set previous $level
        incr k
    }
    return "pwl($points)"
}

# Decision for each level, each test cycle after a conditioning cycle at history, so that
# q always starts from the same state. The first cycle starts from the operating point.
proc decisions {code levels history} {
    global period vdd
    set sequence [list $history]
    foreach level $levels { lappend sequence $history $level }
    set count [llength $sequence]
    set rows [simulate decide [testbench $code [level_source $sequence] 0] [expr {$count * $period + 20e-12}] "v(q)"]
    set times [column $rows 0]
    set q [column $rows 1]
    set result {}
    for {set k 2} {$k < $count} {incr k 2} {
        lappend result [expr {[value_at $times $q [expr {$k * $period + 120e-12}]] > $vdd / 2}]
    }
    return $result
}

# Threshold of sin against vref, in volts, by rounds of eleven levels between low and high.
# The count of zeros places the threshold, so a pattern made ragged by sub-mV reference
# ripple near the threshold still narrows the window. A window that misses the threshold
# is centred on the edge it missed, at most three times, because a threshold sitting on a
# shared level can fall either side of it from one run to the next. Returns an empty
# string when the first window sees one decision only.
proc threshold {code low high rounds {history -0.3}} {
    set moves 0
    set round 0
    while {$round < $rounds} {
        set levels {}
        for {set k 0} {$k <= 10} {incr k} { lappend levels [expr {$low + ($high - $low) * $k / 10.0}] }
        set result [decisions $code $levels $history]
        set zeros [llength [lsearch -all $result 0]]
        set width [expr {$high - $low}]
        if {$zeros == 0 || $zeros == 11} {
            if {$round > 0 && $moves < 3} {
                set edge [expr {$zeros ? $high : $low}]
                set low [expr {$edge - $width / 2}]
                set high [expr {$edge + $width / 2}]
                incr moves
                continue
            }
            if {$round == 0} { return {} }
            puts stderr "code $code: threshold left the window [format %.4f $low] .. [format %.4f $high] V"
            exit 1
        }
        set high [lindex $levels $zeros]
        set low [lindex $levels [expr {$zeros - 1}]]
        incr round
    }
    return [expr {($low + $high) / 2}]
}

# Clock-to-q for each overdrive, rising then falling, each pair after a cycle that clears q.
# A cycle that does not resolve, or resolves the wrong way, counts as a full period.
proc clock_to_q {offset overdrives {others 1}} {
    global period vdd
    set levels [list [expr {$offset - 0.05}]]
    foreach overdrive $overdrives {
        lappend levels [expr {$offset - 0.05}] [expr {$offset + $overdrive}] [expr {$offset - $overdrive}]
    }
    set count [llength $levels]
    set rows [simulate timing [testbench 32 [level_source $levels] $others] [expr {$count * $period + 20e-12}] "v(ck0) v(q) v(qb) i(vdut)"]
    set times [column $rows 0]
    set clock [crossings $times [column $rows 1] [expr {$vdd / 2}] 1]
    set q_rise [crossings $times [column $rows 2] [expr {$vdd / 2}] 1]
    set q_fall [crossings $times [column $rows 2] [expr {$vdd / 2}] -1]
    set qb_rise [crossings $times [column $rows 3] [expr {$vdd / 2}] 1]
    set qb_fall [crossings $times [column $rows 3] [expr {$vdd / 2}] -1]
    set delays {}
    for {set k 1} {$k < $count} {incr k} {
        switch [expr {$k % 3}] {
            1 { continue }
            2 { set pair [list $q_rise $qb_fall] }
            0 { set pair [list $q_fall $qb_rise] }
        }
        set edge [lindex $clock $k]
        set worst 0
        foreach list $pair {
            set delay $period
            foreach t $list { if {$t > $edge && $t < $edge + $period} { set delay [expr {$t - $edge}]; break } }
            if {$delay > $worst} { set worst $delay }
        }
        lappend delays $worst
    }
    set current [column $rows 4]
    set charge 0
    set start $period
    set stop [expr {$count * $period}]
    set previous_time [lindex $times 0]
    set previous [lindex $current 0]
    foreach t $times i $current {
        if {$t > $start && $t <= $stop} { set charge [expr {$charge - ($t - $previous_time) * ($i + $previous) / 2}] }
        set previous_time $t
        set previous $i
    }
    return [list $delays [expr {$charge * $vdd / ($count - 1)}]]
}

# Decision for a step of sin across vref placed at a given time from the clock edge, one placement a cycle.
proc step_decisions {placements amplitude direction} {
    global period ck_delay ck_edge vdd
    set before [expr {-$direction * $amplitude}]
    set after [expr {$direction * $amplitude}]
    set points "0 {vdd/2+$before}"
    set k 1
    foreach placement [linsert $placements 0 0] {
        set edge [expr {$k * $period + $ck_delay + $ck_edge / 2 + $placement}]
        append points " [expr {$edge - 5e-12}] {vdd/2+$before} [expr {$edge + 5e-12}] {vdd/2+$after}"
        append points " [expr {$k * $period + 110e-12}] {vdd/2+$after} [expr {$k * $period + 120e-12}] {vdd/2+$before}"
        incr k
    }
    set count [expr {[llength $placements] + 2}]
    set rows [simulate sample [testbench 32 "pwl($points)"] [expr {$count * $period + 20e-12}] "v(ck0) v(sin) v(vref) v(q)"]
    set times [column $rows 0]
    set clock [crossings $times [column $rows 1] [expr {$vdd / 2}] 1]
    set difference {}
    foreach s [column $rows 2] r [column $rows 3] { lappend difference [expr {$s - $r}] }
    set steps [crossings $times $difference 0 $direction]
    set result {}
    for {set k 2} {$k < $count} {incr k} {
        set edge [lindex $clock $k]
        set arrival {}
        foreach t $steps { if {abs($t - $edge) < 0.45 * $period} { set arrival [expr {$t - $edge}]; break } }
        if {$arrival eq {}} { puts stderr "no sin step found in cycle $k"; exit 1 }
        set sampled [expr {[value_at $times [column $rows 4] [expr {$edge + 60e-12}]] > $vdd / 2}]
        if {$direction < 0} { set sampled [expr {!$sampled}] }
        lappend result [list $arrival $sampled]
    }
    return $result
}

# The step is sampled as its new value when it arrives before the sampling instant.
proc sampling_instant {amplitude direction} {
    set low -40e-12
    set high 40e-12
    for {set round 0} {$round < 3} {incr round} {
        set placements {}
        for {set k 0} {$k <= 6} {incr k} { lappend placements [expr {$low + ($high - $low) * $k / 6.0}] }
        set result [step_decisions $placements $amplitude $direction]
        set last_seen {}
        set first_missed {}
        foreach entry $result {
            lassign $entry arrival sampled
            if {$sampled} { set last_seen $arrival } elseif {$first_missed eq {}} { set first_missed $arrival }
        }
        if {$last_seen eq {} || $first_missed eq {} || $last_seen > $first_missed} {
            puts stderr "sampling instant not bracketed ($result)"
            exit 1
        }
        set index [lsearch -index 1 $result 0]
        set span [expr {($high - $low) / 6.0}]
        set low [expr {[lindex $placements [expr {$index - 1}]] - 0.1 * $span}]
        set high [expr {[lindex $placements $index] + 0.1 * $span}]
        set instant [expr {($last_seen + $first_missed) / 2}]
    }
    return $instant
}

# OFFSET AND TRIM

set centre [threshold 32 -0.025 0.025 3]
set from_above [threshold 32 -0.025 0.025 2 0.3]
if {$centre eq {} || $from_above eq {}} { puts stderr "offset at code 32 beyond 25 mV"; exit 1 }
puts "offset_mv = [format %.3f [expr {1000 * $centre}]]"
puts "hysteresis_mv = [format %.3f [expr {1000 * ($from_above - $centre)}]]"
foreach code {31 33} {
    set level [threshold $code [expr {$centre - 0.025}] [expr {$centre + 0.025}] 2]
    if {$level eq {}} { puts stderr "code $code moves the threshold by more than 25 mV"; exit 1 }
    set offset($code) [expr {$level - $centre}]
}
puts "trim_lsb_centre_mv = [format %.3f [expr {1000 * ($offset(33) - $offset(31)) / 2}]]"

# The ends of the range are searched over 300 mV; an end beyond that is printed as the bound.
foreach {code low high} {0 -0.3 0.0 63 0.0 0.3} {
    set level [threshold $code [expr {$centre + $low}] [expr {$centre + $high}] 3]
    if {$level eq {}} {
        set offset($code) [expr {$code ? $high : $low}]
        puts stderr "code $code moves the threshold beyond [expr {1000 * $offset($code)}] mV"
    } else {
        set offset($code) [expr {$level - $centre}]
    }
}
puts "trim_low_mv = [format %.2f [expr {1000 * $offset(0)}]]"
puts "trim_high_mv = [format %.2f [expr {1000 * $offset(63)}]]"
puts "trim_lsb_high_mv = [format %.3f [expr {1000 * $offset(63) / 31}]]"
puts "trim_span_mv = [format %.2f [expr {1000 * min(-$offset(0), $offset(63))}]]"

# SPEED AND ENERGY

lassign [clock_to_q $centre {0.05 0.05}] delays energy
puts "ck_to_q_50mv_ps = [format %.2f [expr {1e12 * [tcl::mathfunc::max {*}$delays]}]]"
puts "energy_fj = [format %.2f [expr {1e15 * $energy}]]"
lassign [clock_to_q $centre {0.01}] delays energy
puts "ck_to_q_10mv_ps = [format %.2f [expr {1e12 * [tcl::mathfunc::max {*}$delays]}]]"

# Smallest overdrive resolved within half a period, from a geometric ladder then a finer one.
set ladder {}
for {set k 0} {$k <= 9} {incr k} { lappend ladder [expr {1e-5 * pow(2.0, $k)}] }
for {set round 0} {$round < 2} {incr round} {
    lassign [clock_to_q $centre $ladder 0] delays energy
    set smallest {}
    for {set k [expr {[llength $ladder] - 1}]} {$k >= 0} {incr k -1} {
        if {[lindex $delays [expr {2 * $k}]] > $period / 2 || [lindex $delays [expr {2 * $k + 1}]] > $period / 2} { break }
        set smallest $k
    }
    if {$smallest eq {}} { puts stderr "no overdrive resolved within half a period"; exit 1 }
    set resolved [lindex $ladder $smallest]
    if {$smallest == 0} { break }
    set failed [lindex $ladder [expr {$smallest - 1}]]
    set ladder {}
    for {set k 0} {$k <= 9} {incr k} { lappend ladder [expr {$failed * pow($resolved / $failed, $k / 9.0)}] }
}
puts "min_overdrive_mv = [format %.4f [expr {1000 * $resolved}]]"

# SAMPLING INSTANT

set rising [sampling_instant 0.1 1]
set falling [sampling_instant 0.1 -1]
puts "sample_rise_ps = [format %.2f [expr {1e12 * $rising}]]"
puts "sample_fall_ps = [format %.2f [expr {1e12 * $falling}]]"
puts "sample_ps = [format %.2f [expr {1e12 * ($rising + $falling) / 2}]]"

# INPUT CAPACITANCE

# Small-signal current into sin and vref at 8 GHz with the clock held in each phase.
foreach {state level} {precharge 0 evaluate {vdd}} {
    set body "vsupply vdd 0 {vdd}\nvck ck 0 $level\nvsin sin 0 dc {vdd/2} ac 1\nvvref vref 0 dc {vdd/2} ac 1\n"
    append body "vtrim5 trim5 0 {vdd}\nxdut sin vref ck trim5 0 0 0 0 0 q qb vdd 0 slicer\n"
    append body "cq q 0 3f\ncqb qb 0 3f\n"
    set deck [file join $dir cap_$state.sp]
    set f [open $deck w]
    puts $f "cap_$state\n.include $header\n.include $netlist\n$body"
    puts $f ".control\nset num_threads=1\nac lin 1 8g 8g\nlet csin = abs(imag(i(vsin))) / (2 * pi * 8e9)\nlet cvref = abs(imag(i(vvref))) / (2 * pi * 8e9)\nprint csin cvref\n.endc\n.end"
    close $f
    incr runs
    if {[catch {exec ngspice -b $deck 2>@1} text] && ![regexp {csin} $text]} { puts stderr "capacitance run failed: $text"; exit 1 }
    if {![regexp {csin\s*=\s*(\S+)} $text -> csin($state)] || ![regexp {cvref\s*=\s*(\S+)} $text -> cvref($state)]} {
        puts stderr "capacitance run gave no result: $text"
        exit 1
    }
}
puts "cin_sin_ff = [format %.3f [expr {1e15 * max($csin(precharge), $csin(evaluate))}]]"
puts "cin_vref_ff = [format %.3f [expr {1e15 * max($cvref(precharge), $cvref(evaluate))}]]"

# FRONT END

proc operating_sweep {name body} {
    global dir header netlist runs
    incr runs
    set deck [file join $dir $name.sp]
    set f [open $deck w]
    puts $f "$name\n.include $header\n.include $netlist\n$body\n.end"
    close $f
    if {[catch {exec ngspice -b $deck 2>@1} text] && ![regexp {result} $text]} { puts stderr "$name failed: $text"; exit 1 }
    if {![regexp {result\s*=\s*(\S+)} $text -> value]} { puts stderr "$name gave no result: $text"; exit 1 }
    return $value
}

# On-resistance with sin drawing 10 uA, pad from 10 to 90 % of the supply.
set low [expr {0.1 * $vdd}]
set high [expr {0.9 * $vdd}]
set body "vsupply vdd 0 {vdd}\nvpad pad 0 0\nvref vref 0 {vdd/2}\nvcal cal 0 0\nxfrontend pad vref cal sin vdd 0 rxfe\nisink sin 0 10u\n"
append body ".control\nset num_threads=1\ndc vpad $low $high [expr {($high - $low) / 40}]\nlet result = vecmax((v(pad) - v(sin)) / 10u)\nprint result\n.endc"
set resistance [operating_sweep rxfe_resistance $body]
puts "rxfe_ron_ohm = [format %.1f $resistance]"

# In calibration the pad may sit at either rail.
set body "vsupply vdd 0 {vdd}\nvpad pad 0 0\nvref_source ref_source 0 {vdd/2}\nrref ref_source vref 1k\nvcal cal 0 {vdd}\n"
append body "xfrontend pad vref cal sin vdd 0 rxfe\n.control\nset num_threads=1\ndc vpad 0 $vdd $vdd\nlet result = vecmax(abs(v(sin) - v(vref))) * 1000\nprint result\n.endc"
puts "rxfe_cal_error_mv = [format %.3f [operating_sweep rxfe_calibration $body]]"

# Capacitance at the pad at 8 GHz, with the four slicers on sin in precharge.
foreach {mode level} {track 0 calibrate {vdd}} {
    set body "vsupply vdd 0 {vdd}\nvpad pad 0 dc {vdd/2} ac 1\nvref vref 0 {vdd/2}\nvcal cal 0 $level\nvck ck 0 0\n"
    append body "xfrontend pad vref cal sin vdd 0 rxfe\n"
    foreach k {0 1 2 3} { append body "xslicer$k sin vref ck vdd 0 0 0 0 0 q$k qb$k vdd 0 slicer\n" }
    append body ".control\nset num_threads=1\nac lin 1 8g 8g\nlet result = abs(imag(i(vpad))) / (2 * pi * 8e9) * 1e15\nprint result\n.endc"
    set pad_cap($mode) [operating_sweep rxfe_pad_$mode $body]
}
puts "rxfe_pad_cap_ff = [format %.3f $pad_cap(track)]"
puts "rxfe_pad_cap_cal_ff = [format %.3f $pad_cap(calibrate)]"
puts "rxfe_tau_ps = [format %.2f [expr {$resistance * $pad_cap(track) * 1e-3}]]"
puts "runs = $runs"
