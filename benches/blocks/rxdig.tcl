set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib wave.tcl]
source [file join $root benches lib prbs.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "rxdig: $name is not set"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)

# TIMING
# Times in ps. clkd0 rises at start + 125 n, and clke0, clkd1 and clke1
# follow at a quarter period each.
set period 125.0
set start 250.0
set edge 10.0
set clockToQMin 15.0
set clockToQMax 40.0
set inverterDelay 4.0

# RESET RELEASES
# Each segment holds reset for five ckd cycles and then runs. The first
# segment is the long one. The release offsets walk across one ckd period,
# both edges included.
set releaseOffsets {60 0 30 90 115}
set segmentLengths {5000 2250 2250 2250 2250}
set resetHold 625.0
set settle 500.0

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
# slicer's own clock edge.
set launch [dict create d0 0.0 e0 31.25 d1 62.5 e1 93.75]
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
set sources {}
foreach stream $streams {
    set times {0}
    set values [list [expr {[lindex $bits($stream) 0] ? 0.0 : $vdd}]]
    set last [lindex $bits($stream) 0]
    for {set n 1} {$n < $cycles} {incr n} {
        set bit [lindex $bits($stream) $n]
        set clockToQ [expr {$clockToQMin + ($clockToQMax - $clockToQMin) * [uniform]}]
        if {$bit == $last} continue
        set middle [expr {$start + $n * $period + [dict get $launch $stream] + $clockToQ - $inverterDelay}]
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
    set release [expr {$start + $cycle * $period + [lindex $releaseOffsets $s]}]
    lappend releases $release
    if {$s > 0} {
        lappend resetTimes [expr {$segmentStart - $edge / 2}] [expr {$segmentStart + $edge / 2}]
        lappend resetValues 0.0 $vdd
    }
    lappend resetTimes [expr {$release - $edge / 2}] [expr {$release + $edge / 2}]
    lappend resetValues $vdd 0.0
}

# CLOCKS
set clocks {}
foreach {name offset} {ckd 0.0 clke0 31.25 ckdb 62.5 clke1 93.75} {
    set delay [expr {$start + $offset - $edge / 2}]
    append clocks [format "v%s %s_source 0 pulse(0 {vdd} %.3fp %.1fp %.1fp %.3fp %.1fp)\n" \
        $name $name $delay $edge $edge [expr {$period / 2 - $edge}] $period]
    append clocks "r$name ${name}_source $name 100\n"
}

# DECK
set outputs {}
for {set i 0} {$i < 24} {incr i} { lappend outputs out$i }
set loads {}
foreach output $outputs {
    append loads "c$output $output 0 1f\n"
}
set probes [join [concat {v(ck2) v(ckd) v(clke0) v(clke1) v(late0) v(early0) v(late1) v(early1)} \
    [lmap o $outputs {string cat v($o)}]] { }]
set deck "rxdig bench
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
vdd vdd 0 {vdd}
$clocks$sources
vrst rst_source 0 pwl(
[pwl $resetTimes $resetValues])
rrst rst_source rst 100
xsepd0 d0 e0 d1 clke0 late0 early0 vdd 0 sepd
xsepd1 d1 e1 d0 clke1 late1 early1 vdd 0 sepd
xdeser4 d0 late0 early0 d1 late1 early1 ckd ckdb rst [join $outputs { }] ck2 vdd 0 deser4
* next stages: a logic flop input and wire on each output, the interpolator
* code retiming and the logic on the word clock
${loads}cck2 ck2 0 20f
* KLU makes the run three times faster. With steps up to 5 ps the kit
* flip-flops failed to converge at tt, so the step is held to 2.5 ps.
.options klu
.control
set num_threads=1
save $probes
tran 5p [format %.0f $stop]p 0 2.5p uic
linearize $probes
set wr_singlescale
set wr_vecnames
wrdata $dir/rxdig.dat $probes
.endc
.end
"
set handle [open [file join $dir rxdig.sp] w]
puts $handle $deck
close $handle

if {[catch {exec ngspice -b [file join $dir rxdig.sp] > [file join $dir rxdig.log] 2>@1}]} {
    puts stderr "rxdig: ngspice failed, see [file join $dir rxdig.log]"
    exit 1
}
set handle [open [file join $dir rxdig.log]]
set log [read $handle]
close $handle
if {[regexp -line {^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted)} $log line]} {
    puts stderr "rxdig: $line"
    exit 1
}
set wave [wave::read [file join $dir rxdig.dat]]
set times [lmap t [dict get $wave time] {expr {$t * 1e12}}]
if {[lindex $times end] < $stop - 1.0} {
    puts stderr "rxdig: the run stopped at [lindex $times end] ps"
    exit 1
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
set map {d0 0 0 d1 4 0 l0 8 1 ea0 12 1 l1 16 2 ea1 20 2}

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
        expr {$t > $release + $settle && $t + 500.0 < $segmentEnd ? $t : [continue]}
    }]
    if {[llength $edges] < 2} {
        puts stderr "rxdig: segment $s has [llength $edges] word clock edges"
        exit 1
    }
    set sampled [lmap t $edges {word $wave $times [expr {$t + 250.0}]}]
    set best {}
    set bestErrors 1000000
    set centre [expr {int(($release - $start) / $period)}]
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
    set k 0
    foreach w $sampled {
        foreach i {8 9 10 11 16 17 18 19} { incr lateVotes [lindex $w $i] }
        foreach i {12 13 14 15 20 21 22 23} { incr earlyVotes [lindex $w $i] }
        incr k
    }
    # word boundary against the first ckd edge after the release, in ckd cycles
    puts [format "frame_%d = %d" $s [expr {($best - int(ceil(($release - $start) / $period))) % 4}]]
    puts [format "release_%d_ps = %.1f" $s [expr {fmod($release - $start, $period)}]]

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
set from [expr {$start + 2 * $period}]
set sepd [concat [delays $times $wave clke0 {late0 early0} $from $stop] \
    [delays $times $wave clke1 {late1 early1} $from $stop]]
set ck2Delays [delays $times $wave ckd {ck2} $from $stop]

puts "errors = $errors"
puts "words = $words"
puts "late_votes = $lateVotes"
puts "early_votes = $earlyVotes"
puts [format "output_delay_min_ps = %.1f" [tcl::mathfunc::min {*}$delays]]
puts [format "output_delay_max_ps = %.1f" [tcl::mathfunc::max {*}$delays]]
puts [format "sepd_delay_min_ps = %.1f" [tcl::mathfunc::min {*}$sepd]]
puts [format "sepd_delay_max_ps = %.1f" [tcl::mathfunc::max {*}$sepd]]
puts [format "ck2_delay_min_ps = %.1f" [tcl::mathfunc::min {*}$ck2Delays]]
puts [format "ck2_delay_max_ps = %.1f" [tcl::mathfunc::max {*}$ck2Delays]]
