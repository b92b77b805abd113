set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib wave.tcl]
source [file join $root benches lib prbs.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib slack.tcl]
source [file join $root benches lib rxdig_measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "rxdig: $name is not set"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)
set spice::folder $dir
set spice::includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
    [file join $root spice sepd.sp] [file join $root spice deser4.sp]]

proc fail {message} {
    puts stderr "rxdig: $message"
    exit 1
}

if {[catch {spice::read_file $env(SIGNOFF_NETLIST)} cells]} {
    fail $cells
}
if {![regexp -line -nocase {^\.subckt\s+ckbuf\s} $cells]} {
    fail "ckbuf is not among the bench's cells"
}

proc analysis_seconds {log} {
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        fail "ngspice printed no analysis time"
    }
    return $seconds
}

proc pwl {times values} {
    set points {}
    foreach time $times value $values {
        lappend points [format "%.3fp %.4f" $time $value]
    }
    set lines {}
    for {set i 0} {$i < [llength $points]} {incr i 6} {
        lappend lines "+ [join [lrange $points $i [expr {$i + 5}]] { }]"
    }
    return [join $lines "\n"]
}

# FLOP SETUP AND HOLD
# One flop per offset and case, each clocked through its own 100 ohm from one
# source and fed through 100 ohm and a two-fin inverter, like a flop output.
# Setup cases move a data edge towards the second clock edge; hold cases
# hold the new value from well before that edge and take it away after it.
# The setup sweep runs on to 58 ps because the flop needs about 34 ps at ss
# with doubled wire loads, and a requirement past the last step reads as the
# next offset up.
set setupOffsets {}
for {set offset -4} {$offset <= 58} {incr offset 2} { lappend setupOffsets $offset }
lappend setupOffsets 80
set holdOffsets {}
for {set offset -16} {$offset <= 14} {incr offset 2} { lappend holdOffsets $offset }
lappend holdOffsets 40

set characterisation ""
append characterisation "vdd vdd 0 {vdd}\n"
append characterisation "vck ck_source 0 pwl(0 0 145p 0 155p {vdd} 270p {vdd} 280p 0 395p 0 405p {vdd} 520p {vdd} 530p 0)\n"
set cases {}
foreach kind {setup hold} {
    foreach value {1 0} {
        set offsets [expr {$kind eq "setup" ? $setupOffsets : $holdOffsets}]
        foreach offset $offsets {
            set name ${kind}${value}_[expr {$offset < 0 ? "m[expr {-$offset}]" : $offset}]
            lappend cases [list $name $kind $value]
            set old [expr {1 - $value}]
            # the source drives the complement through the inverter
            if {$kind eq "setup"} {
                set change [expr {400.0 - $offset}]
                set times [list 0 [expr {$change - 5}] [expr {$change + 5}]]
                set levels [list $value $value $old]
            } else {
                set change [expr {400.0 + $offset}]
                set times [list 0 245 255 [expr {$change - 5}] [expr {$change + 5}]]
                set levels [list $value $value $old $old $value]
            }
            set levels [lmap level $levels {expr {$level ? $vdd : 0.0}}]
            append characterisation "v$name ${name}_source 0 pwl(\n[pwl $times $levels])\n"
            append characterisation "r$name ${name}_source ${name}_drive 100\n"
            append characterisation "N${name}p ${name}_d ${name}_drive vdd vdd pmos_rvt l=20n nfin=2\n"
            append characterisation "N${name}n ${name}_d ${name}_drive 0 0 nmos_rvt l=20n nfin=2\n"
            append characterisation "c${name}d ${name}_d 0 {cwire}\n"
            append characterisation "rck$name ck_source ${name}_ck 100\n"
            append characterisation "x$name ${name}_d ${name}_ck ${name}_q ${name}_qn vdd 0 dff\n"
            append characterisation "c${name}q ${name}_q 0 1f\n"
        }
    }
}
set characterisationProbes {}
foreach entry $cases {
    set name [lindex $entry 0]
    lappend characterisationProbes v(${name}_d) v(${name}_ck) v(${name}_q)
}
append characterisation ".control
set num_threads=1
save $characterisationProbes
tran 2p 600p 0 2p uic
set wr_singlescale
set wr_vecnames
wrdata $dir/flop.dat $characterisationProbes
rusage everything
.endc"

# TIMING
# Times in ps. The mixer's D output rises through its common mode at
# start + 125 n and E a quarter period later. Each clock follows by the
# delay through ckbuf that the clock deck measures.
set period 125.0
set start 250.0
set edge 10.0
set clockToQMin 15.0
set clockToQMax 40.0
set inverterDelay 4.0
set frequency [expr {1e12 / $period}]

# CLOCK PATH
# ckbuf drives the slicer clocks and, from drivers of its own, the phase
# detector and deserialiser clocks, as in the lane. Its inputs are sines at
# the mixer's common mode, D on ckd and ckdb from start and E a quarter
# period later, each behind the mixer's output pole. The swing of 100 mV
# across each pair is close to the smallest the interpolator gives (91 mV at
# ss). Each slicer clock carries the gates of a slicer's precharge devices
# (four of 4 fins) and tail (24 fins), and 0.27 fF for the rest of its clock
# charge. Against a whole
# slicer with a quiet input, that charge per edge agreed within 2 % at tt,
# ss and ff.
proc clock_network {} {
    global start period frequency
    set text "* MIXER OUTPUTS\n"
    foreach {name sign delay} {ckd + 0.0 ckdb - 0.0 cke + 0.25 ckeb - 0.25} {
        set time [expr {($start + $delay * $period) * 1e-12}]
        append text [format "b%s %s_source 0 v=0.5%s0.05*sin(2*pi*%.6e*(time-%.6e))\n" \
            $name $name $sign $frequency $time]
        append text "r$name ${name}_source $name {2k*rscale}\n"
        append text "c$name $name 0 {4f*cscale}\n"
    }
    append text "xbuf ckd ckdb cke ckeb clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 vdd 0 ckbuf\n"
    append text "* SLICER CLOCK INPUTS\n"
    foreach clock {clkd0 clke0 clkd1 clke1} {
        append text "N${clock}_precharge vdd $clock vdd vdd pmos_lvt l=20n nfin=16\n"
        append text "N${clock}_tail 0 $clock 0 0 nmos_lvt l=20n nfin=24\n"
        append text "c${clock}_slicer $clock 0 0.27f\n"
    }
    return $text
}

# CLOCK DECK
# The slicer clocks are found here first, because the slicer outputs are
# timed from them. The phase detector and deserialiser clocks carry an
# inverter of 4 + 4 fins for each flop or latch clock pin, with one wire on
# each side, as in the interpolator bench. The main deck carries the cells
# themselves, and its slicer clocks must agree with these within 1 ps.
set pins {}
foreach {level nets} [list deser4.sp {ckd dclkd0 ckdb dclkd1} sepd.sp {ck {dclke0 dclke1}}] {
    foreach {pin count} [spice::clock_pins [file join $root spice $level]] {
        set net [lindex $pin 1]
        if {$net eq "ck2"} continue
        if {![dict exists $nets $net]} {
            fail "$level clocks a [lindex $pin 0] on '$net'"
        }
        foreach clock [dict get $nets $net] { dict incr pins $clock $count }
    }
}
set clockDeck "vdd vdd 0 {vdd}\n[clock_network]* FLOP AND LATCH CLOCK PINS\n"
dict for {clock count} $pins {
    append clockDeck "N${clock}_pins_n ${clock}_pins $clock 0 0 nmos_rvt l=20n nfin=[expr {4 * $count}]\n"
    append clockDeck "N${clock}_pins_p ${clock}_pins $clock vdd vdd pmos_rvt l=20n nfin=[expr {4 * $count}]\n"
    append clockDeck "c${clock}_wire $clock 0 {$count*cwire}\n"
    append clockDeck "c${clock}_pins ${clock}_pins 0 {$count*cwire}\n"
}
set clockNames {clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1}
set clockOffsets [dict create clkd0 0.0 clke0 31.25 clkd1 62.5 clke1 93.75 \
    dclkd0 0.0 dclke0 31.25 dclkd1 62.5 dclke1 93.75]
set clockProbes [lmap clock $clockNames {string cat v($clock)}]
set clockStop 1500.0
set settled 750.0
append clockDeck ".control
set num_threads=1
save $clockProbes
tran 2p [format %.0f $clockStop]p 0 2p uic
set wr_singlescale
set wr_vecnames
wrdata $dir/clocks.dat $clockProbes
rusage everything
.endc"

# The flop and clock decks run side by side.
set spice::limit 2
if {[catch {spice::run_many {flop clocks} [list $characterisation $clockDeck]} message]} {
    fail $message
}
set cpu 0.0
foreach name {flop clocks} {
    if {[catch {spice::check_log $name} log]} {
        fail $log
    }
    set cpu [expr {$cpu + [analysis_seconds $log]}]
}
if {[catch {wave::read [file join $dir flop.dat]} flop]} {
    fail $flop
}
set flopTimes [lmap t [dict get $flop time] {expr {$t * 1e12}}]

# Offsets are taken from the waveforms at the flop pins, and clock-to-q from
# the second clock edge. A case that ends with the wrong value counts as a
# failed capture.
foreach kind {setup hold} {
    set worst {}
    foreach value {1 0} {
        set offsets {}
        set delays {}
        foreach entry $cases {
            lassign $entry name caseKind caseValue
            if {$caseKind ne $kind || $caseValue != $value} continue
            set d [dict get $flop v(${name}_d)]
            set q [dict get $flop v(${name}_q)]
            set clockEdges [wave::crossings $flopTimes [dict get $flop v(${name}_ck)] [expr {$vdd / 2}] rise]
            set dataEdges [wave::crossings $flopTimes $d [expr {$vdd / 2}] both]
            if {[llength $clockEdges] != 2 || [llength $dataEdges] == 0} {
                fail "flop case $name has [llength $clockEdges] clock edges and [llength $dataEdges] data edges"
            }
            set clockEdge [lindex $clockEdges 1]
            set dataEdge [lindex $dataEdges end]
            if {$kind eq "setup"} {
                lappend offsets [expr {$clockEdge - $dataEdge}]
            } else {
                lappend offsets [expr {$dataEdge - $clockEdge}]
            }
            set direction [expr {$value ? "rise" : "fall"}]
            set final [wave::at $flopTimes $q 590.0]
            set edges [lmap t [wave::crossings $flopTimes $q [expr {$vdd / 2}] $direction] {
                expr {$t > $clockEdge ? $t : [continue]}
            }]
            if {($final > $vdd / 2) != $value || [llength $edges] == 0} {
                lappend delays {}
            } else {
                lappend delays [expr {[lindex $edges 0] - $clockEdge}]
            }
        }
        if {[catch {slack::requirement $offsets $delays} required]} {
            fail "flop $kind for a $value: $required"
        }
        if {$worst eq "" || $required > $worst} { set worst $required }
    }
    set requirement($kind) $worst
}

# Delay of each clock after its ideal edge at start plus its offset.
if {[catch {wave::read [file join $dir clocks.dat]} clockWave]} {
    fail $clockWave
}
set clockTimes [lmap t [dict get $clockWave time] {expr {$t * 1e12}}]
foreach clock $clockNames {
    set edges [lmap t [wave::crossings $clockTimes [dict get $clockWave v($clock)] [expr {$vdd / 2}] rise] {
        expr {$t > $settled ? $t : [continue]}
    }]
    if {[catch {rxdig::phase $edges $start $period 0.5} phase]} {
        fail "$clock in the clock deck: $phase"
    }
    set delay($clock) [expr {fmod($phase - [dict get $clockOffsets $clock] + $period, $period)}]
}

# RESET RELEASES
# Each segment holds reset for three ckd cycles and then runs. That leaves
# three ckd edges inside the reset wherever it starts, and the divider needs
# two to reach its fixed state. The first segment is the long one. The others
# are as long as their words need at ss, with 30 ps or more to spare, and at
# ss the last release is taken a cycle later. The release offsets walk
# across one ckd period, both edges included.
set releaseOffsets {60 0 30 90 115}
set segmentLengths {2500 2000 1650 1650 1650}
set resetHold 375.0
set settle 400.0
set tail 300.0

set segments [llength $releaseOffsets]
set segmentStarts {}
set stop $start
foreach length $segmentLengths {
    lappend segmentStarts $stop
    set stop [expr {$stop + $resetHold + $length}]
}
lappend segmentStarts $stop
set cycles [expr {int(ceil($stop / $period)) + 4}]

# PATTERNS
# Data is PRBS7 over the serial bit order d0(0) d1(0) d0(1) ...; the edge
# samples and the clock-to-q of every launch come from a fixed-seed LCG.
set serial [prbs::sequence 7 [expr {2 * $cycles + 2}]]
set lcg 12345
proc uniform {} {
    global lcg
    set lcg [expr {(1103515245 * $lcg + 12345) % 2147483648}]
    return [expr {double($lcg) / 2147483648.0}]
}
set streams {d0 e0 d1 e1}
foreach stream $streams { set bits($stream) {} }
for {set n 0} {$n < $cycles} {incr n} {
    lappend bits(d0) [lindex $serial [expr {2 * $n}]]
    lappend bits(d1) [lindex $serial [expr {2 * $n + 1}]]
    lappend bits(e0) [expr {[uniform] < 0.5}]
    lappend bits(e1) [expr {[uniform] < 0.5}]
}

# SLICER OUTPUTS
# Each slicer is a PWL source behind 100 ohm and an inverter, so the source
# carries the complement, timed so that q crosses mid-rail clockToQ after the
# slicer's own clock edge from the clock deck.
set launch [dict create d0 0.0 e0 31.25 d1 62.5 e1 93.75]
set sources {}
foreach stream $streams {
    set times {0}
    set values [list [expr {[lindex $bits($stream) 0] ? 0.0 : $vdd}]]
    set last [lindex $bits($stream) 0]
    for {set n 1} {$n < $cycles} {incr n} {
        set bit [lindex $bits($stream) $n]
        set clockToQ [expr {$clockToQMin + ($clockToQMax - $clockToQMin) * [uniform]}]
        if {$bit == $last} continue
        set middle [expr {$start + $n * $period + [dict get $launch $stream] + $delay(clk$stream) \
            + $clockToQ - $inverterDelay}]
        lappend times [expr {$middle - $edge / 2}] [expr {$middle + $edge / 2}]
        lappend values [expr {$last ? 0.0 : $vdd}] [expr {$bit ? 0.0 : $vdd}]
        set last $bit
    }
    append sources "v$stream ${stream}_source 0 pwl(\n[pwl $times $values])\n"
    append sources "r$stream ${stream}_source ${stream}_drive 100\n"
    append sources "N${stream}p $stream ${stream}_drive vdd vdd pmos_rvt l=20n nfin=4\n"
    append sources "N${stream}n $stream ${stream}_drive 0 0 nmos_rvt l=20n nfin=4\n"
}

# RESET
set resetTimes {0}
set resetValues [list $vdd]
set releases {}
for {set s 0} {$s < $segments} {incr s} {
    set segmentStart [lindex $segmentStarts $s]
    set cycle [expr {int(ceil(($segmentStart + $resetHold - $start) / $period))}]
    set release [expr {$start + $cycle * $period + $delay(dclkd0) + [lindex $releaseOffsets $s]}]
    lappend releases $release
    if {$s > 0} {
        lappend resetTimes [expr {$segmentStart - $edge / 2}] [expr {$segmentStart + $edge / 2}]
        lappend resetValues 0.0 $vdd
    }
    lappend resetTimes [expr {$release - $edge / 2}] [expr {$release + $edge / 2}]
    lappend resetValues $vdd 0.0
}

# DECK
set outputs {}
for {set i 0} {$i < 24} {incr i} { lappend outputs out$i }
set loads {}
foreach output $outputs {
    append loads "c$output $output 0 1f\n"
}
set taps {}
foreach stream {d0 d1 l0 e0 l1 e1} {
    for {set k 0} {$k < 4} {incr k} { lappend taps xdeser4.${stream}_shift$k }
}
set probes [join [concat {v(ck2) v(late0) v(early0) v(late1) v(early1) v(d0) v(e0) v(d1) v(e1)} $clockProbes \
    [lmap o $outputs {string cat v($o)}] [lmap tap $taps {string cat v($tap)}]] { }]
set deck "vdd vdd 0 {vdd}
[clock_network]$sources
vrst rst_source 0 pwl(
[pwl $resetTimes $resetValues])
rrst rst_source rst 100
xsepd0 d0 e0 d1 dclke0 late0 early0 vdd 0 sepd
xsepd1 d1 e1 d0 dclke1 late1 early1 vdd 0 sepd
xdeser4 d0 late0 early0 d1 late1 early1 dclkd0 dclkd1 rst [join $outputs { }] ck2 vdd 0 deser4
* next stages: a logic flop input and wire on each output, the interpolator
* code retiming and the logic on the word clock
${loads}cck2 ck2 0 20f
* Steps of 4 or 5 ps stopped the run at tt and ff on a time step too small at
* dclkd0 when ideal sources drove the clocks, so the step is held to 2 ps.
.control
set num_threads=1
save $probes
tran 2p [format %.0f $stop]p 0 2p uic
set wr_singlescale
set wr_vecnames
wrdata $dir/rxdig.dat $probes
rusage everything
.endc"
if {[catch {spice::run rxdig $deck} log]} {
    fail $log
}
set cpu [expr {$cpu + [analysis_seconds $log]}]
if {[catch {wave::read [file join $dir rxdig.dat]} wave]} {
    fail $wave
}
set times [lmap t [dict get $wave time] {expr {$t * 1e12}}]
if {[lindex $times end] < $stop - 1.0} {
    fail "the run stopped at [lindex $times end] ps"
}

# EXPECTED VOTES
set count [llength $bits(d0)]
for {set n 0} {$n < $count} {incr n} {
    set a [lindex $bits(d0) $n]
    set b [lindex $bits(d1) $n]
    set c [lindex $bits(d0) [expr {min($n + 1, $count - 1)}]]
    set e0 [lindex $bits(e0) $n]
    set e1 [lindex $bits(e1) $n]
    lappend expected(l0) [expr {!$a && $e0 && $b}]
    lappend expected(ea0) [expr {$a && $e0 && !$b}]
    lappend expected(l1) [expr {!$b && $e1 && $c}]
    lappend expected(ea1) [expr {$b && $e1 && !$c}]
}
set expected(d0) $bits(d0)
set expected(d1) $bits(d1)

# WORD MAP
# Stream, first output, and how many bits the stream lags the data in one word.
set map {d0 0 0 d1 4 0 l0 8 2 ea0 12 2 l1 16 2 ea1 20 2}

proc word {wave times time} {
    set word {}
    for {set i 0} {$i < 24} {incr i} {
        lappend word [expr {[wave::at $times [dict get $wave v(out$i)] $time] > $::vdd / 2}]
    }
    return $word
}

proc mismatches {word first} {
    global map expected
    set errors 0
    foreach {stream column lag} $map {
        for {set k 0} {$k < 4} {incr k} {
            set n [expr {$first - $lag + $k}]
            if {$n < 0} { return 1000 }
            if {[lindex $word [expr {$column + $k}]] != [lindex $expected($stream) $n]} {
                incr errors
            }
        }
    }
    return $errors
}

# CHECK EVERY SEGMENT
# The first word of a segment is placed by its best match. Every later word
# of the segment must then hold the next four bits, so the framing is fixed
# by the reset release alone.
set ck2 [dict get $wave v(ck2)]
set risings [wave::crossings $times $ck2 [expr {$vdd / 2}] rise]
set errors 0
set words 0
set lateVotes 0
set earlyVotes 0
set delays {}
for {set s 0} {$s < $segments} {incr s} {
    set release [lindex $releases $s]
    set segmentEnd [lindex $segmentStarts [expr {$s + 1}]]
    set edges [lmap t $risings {
        expr {$t > $release + $settle && $t + $tail < $segmentEnd ? $t : [continue]}
    }]
    if {[llength $edges] < 2} {
        fail "segment $s has [llength $edges] word clock edges"
    }
    set sampled [lmap t $edges {word $wave $times [expr {$t + 250.0}]}]
    set best {}
    set bestErrors 1000000
    set centre [expr {int(($release - $start - $delay(dclkd0)) / $period)}]
    for {set first [expr {$centre - 4}]} {$first < $centre + 24} {incr first} {
        set total 0
        set k 0
        foreach w $sampled {
            incr total [mismatches $w [expr {$first + 4 * $k}]]
            incr k
        }
        if {$total < $bestErrors} {
            set bestErrors $total
            set best $first
        }
    }
    incr errors $bestErrors
    incr words [llength $sampled]
    foreach w $sampled {
        foreach i {8 9 10 11 16 17 18 19} { incr lateVotes [lindex $w $i] }
        foreach i {12 13 14 15 20 21 22 23} { incr earlyVotes [lindex $w $i] }
    }
    # word boundary against the first ckd edge after the release, in ckd cycles
    set sinceEdge [expr {$release - $start - $delay(dclkd0)}]
    puts [format "frame_%d = %d" $s [expr {($best - int(ceil($sinceEdge / $period))) % 4}]]
    puts [format "release_%d_ps = %.1f" $s [expr {fmod($sinceEdge, $period)}]]

    # output delay after the word clock
    foreach output $outputs {
        foreach t [wave::crossings $times [dict get $wave v($output)] [expr {$vdd / 2}] both] {
            if {$t < [lindex $edges 0] || $t > [lindex $edges end] + 500.0} continue
            set before [lmap r $edges {expr {$r <= $t ? $r : [continue]}}]
            lappend delays [expr {$t - [lindex $before end]}]
        }
    }
}

# DELAYS AFTER THE CLOCKS
proc delays {times wave clock nets from to} {
    set edges [wave::crossings $times [dict get $wave v($clock)] [expr {$::vdd / 2}] rise]
    set found {}
    foreach net $nets {
        foreach t [wave::crossings $times [dict get $wave v($net)] [expr {$::vdd / 2}] both] {
            if {$t < $from || $t > $to} continue
            set before [lmap r $edges {expr {$r <= $t ? $r : [continue]}}]
            lappend found [expr {$t - [lindex $before end]}]
        }
    }
    return $found
}
# ckbuf starts from rest, so every figure is taken once its clocks have settled.
set from $settled
set sepd [concat [delays $times $wave dclke0 {late0 early0} $from $stop] \
    [delays $times $wave dclke1 {late1 early1} $from $stop]]
set ck2Delays [delays $times $wave dclkd0 {ck2} $from $stop]

# SLICER CLOCKS AGAINST THE CLOCK DECK
proc edges {clock direction {after ""}} {
    global times wave vdd from
    if {$after eq ""} { set after $from }
    return [lmap t [wave::crossings $times [dict get $wave v($clock)] [expr {$vdd / 2}] $direction] {
        expr {$t > $after ? $t : [continue]}
    }]
}
set worstPlacement 0.0
foreach clock {clkd0 clke0 clkd1 clke1} {
    set placed {}
    for {set n 0} {$n <= $cycles} {incr n} {
        lappend placed [expr {$start + $n * $period + [dict get $clockOffsets $clock] + $delay($clock)}]
    }
    if {[catch {rxdig::largest [rxdig::skews $placed [edges $clock rise] $period]} placement]} {
        fail "$clock: $placement"
    }
    if {abs($placement) > 1.0} {
        fail [format "%s runs %.2f ps off its edges in the clock deck, which timed the slicer outputs" $clock $placement]
    }
    if {abs($placement) > abs($worstPlacement)} { set worstPlacement $placement }
}

# SKEW OF THE DETECTOR AND DESERIALISER CLOCKS
# Mean rising-edge skew of each dclk* after its slicer clock.
foreach clock {clkd0 clke0 clkd1 clke1} {
    if {[catch {rxdig::mean [rxdig::skews [edges $clock rise 0] [edges d$clock rise] $period]} skew]} {
        fail "d$clock: $skew"
    }
    set clockSkew($clock) $skew
}

# WINDOWS AT SAMPLING EDGES
# Setup and hold of each net at the edges of its clock, less the flop's own
# setup and hold.
proc windows {cases} {
    global requirement
    set setup {}
    set hold {}
    foreach {clock direction nets} $cases {
        set sampling [edges $clock $direction]
        foreach net $nets {
            if {[catch {slack::window [edges $net both] $sampling} window]} {
                fail "$net: $window"
            }
            lappend setup [expr {[lindex $window 0] - $requirement(setup)}]
            lappend hold [expr {[lindex $window 1] - $requirement(hold)}]
        }
    }
    return [list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]]
}

# The path 0 votes are caught by latches that dclkd1 closes as it falls, and
# the path 1 votes by flops on dclkd1 rising.
lassign [windows {dclkd1 fall {late0 early0} dclkd1 rise {late1 early1}}] voteSetup voteHold

# Each detector takes en and dn1 on its clock rising and holds dn in a latch
# that closes as the clock falls. The clke* edge that matches the sampling
# edge also launches the next en, so the hold of en is the slicer's
# clock-to-q less the skew of dclke* after clke*.
lassign [windows {dclke0 rise {e0 d1} dclke0 fall {d0} dclke1 rise {e1 d0} dclke1 fall {d1}}] sepdSetup sepdHold
set enHold [lindex [windows {dclke0 rise {e0} dclke1 rise {e1}}] 1]

# The output register takes the ckdb shift register's taps on ck2 rising,
# ahead of the next shift.
lassign [windows [list ck2 rise $taps]] tapSetup ck2Lead

puts "errors = $errors"
puts "words = $words"
puts "late_votes = $lateVotes"
puts "early_votes = $earlyVotes"
puts [format "flop_setup_ps = %.1f" $requirement(setup)]
puts [format "flop_hold_ps = %.1f" $requirement(hold)]
puts [format "vote_setup_ps = %.1f" $voteSetup]
puts [format "vote_hold_ps = %.1f" $voteHold]
puts [format "sepd_setup_ps = %.1f" $sepdSetup]
puts [format "sepd_hold_ps = %.1f" $sepdHold]
puts [format "en_hold_ps = %.1f" $enHold]
puts [format "ck2_lead_ps = %.1f" $ck2Lead]
puts [format "tap_setup_ps = %.1f" $tapSetup]
foreach clock {clkd0 clke0 clkd1 clke1} {
    puts [format "%s_d%s_skew_ps = %.2f" $clock $clock $clockSkew($clock)]
}
puts [format "slicer_clock_placement_ps = %.2f" $worstPlacement]
puts [format "output_delay_min_ps = %.1f" [tcl::mathfunc::min {*}$delays]]
puts [format "output_delay_max_ps = %.1f" [tcl::mathfunc::max {*}$delays]]
puts [format "sepd_delay_min_ps = %.1f" [tcl::mathfunc::min {*}$sepd]]
puts [format "sepd_delay_max_ps = %.1f" [tcl::mathfunc::max {*}$sepd]]
puts [format "ck2_delay_min_ps = %.1f" [tcl::mathfunc::min {*}$ck2Delays]]
puts [format "ck2_delay_max_ps = %.1f" [tcl::mathfunc::max {*}$ck2Delays]]
puts [format "cpu_s = %.1f" $cpu]
