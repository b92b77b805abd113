set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib prbs.tcl]
source [file join $root benches lib wave.tcl]
source [file join $root benches lib measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "serial: $name is not set"
        exit 2
    }
}
set vdd $env(SIGNOFF_VDD)
set work $env(SIGNOFF_DIR)

# TIMING
# ck8 crosses vdd/2 rising at ckStart + n*ckPeriod. Reset falls in the
# middle of a high phase so the divider sees a clean release; the first
# ck2 launch edge then follows the next ck8 rising edge.
set ui 62.5e-12
set ckPeriod 125e-12
set ckEdge 9e-12
set ckStart 54.5e-12
set releaseCycle 5
set releaseFall [expr {$ckStart + ($releaseCycle - 1) * $ckPeriod + 31e-12}]
set firstLaunch [expr {$ckStart + $releaseCycle * $ckPeriod}]
set wordPeriod [expr {4 * $ckPeriod}]
set words 16
set settleWords 2
set stop [expr {$firstLaunch + ($words + 2) * $wordPeriod}]

# PATTERN
# Word w carries line bits 8w to 8w+7; even line bits go to ser4 A and odd
# ones to ser4 B, so A.d0 B.d0 A.d1 B.d1 ... leave in pattern order.
set pattern [prbs::sequence 7 [expr {8 * $words}]]

# LAUNCH DATA
# The kit flop gives QN, so each source carries the complement. A word
# changes half a word before the ck2 edge that launches it.
proc data_source {name bits} {
    global vdd firstLaunch wordPeriod
    set points [list 0 [expr {$vdd * (1 - [lindex $bits 0])}]]
    set level [lindex $points 1]
    for {set w 1} {$w < [llength $bits]} {incr w} {
        set change [expr {$firstLaunch + ($w - 0.5) * $wordPeriod}]
        set next [expr {$vdd * (1 - [lindex $bits $w])}]
        lappend points [format %.6g $change] $level [format %.6g [expr {$change + 10e-12}]] $next
        set level $next
    }
    return "v$name ${name}_source 0 pwl([join $points { }])\nr$name ${name}_source $name 1k\n"
}

# KIT LAUNCH FLOP
# The netlist holds only the kit cells that our schematics use, so the
# launch flop comes from the kit's SPICE, written the way signoff writes
# kit cells: M devices as N devices, no w.
proc kit_cell {cell} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set handle [open [file join $pdk asap7 netlist asap7sc7p5t_28_R.sp]]
    set text [read $handle]
    close $handle
    set keep 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set keep [expr {$name eq $cell || [string match "PM_${cell}%*" $name]}]
        }
        if {!$keep} continue
        if {[regexp {^M} $line]} {
            set line [regsub -nocase {\s+W=\S+} "N$line" ""]
        }
        lappend lines $line
        if {[regexp {^\.ends} $line]} { set keep 0 }
    }
    return "[join $lines \n]\n"
}

set deck "serial chain\n"
append deck ".include $env(SIGNOFF_HEADER)\n"
append deck ".include $env(SIGNOFF_NETLIST)\n"
set handle [open $env(SIGNOFF_NETLIST)]
set netlist [read $handle]
close $handle
if {![regexp -nocase {\.subckt\s+DFFHQNx1_ASAP7_75t_R\s} $netlist]} {
    append deck [kit_cell DFFHQNx1_ASAP7_75t_R]
}
append deck "vsupply vdd 0 {vdd}\n"
append deck "vserial vdd_serial 0 {vdd}\n"

# Complementary 8 GHz clock behind 100 ohm
set width [expr {$ckPeriod / 2 - $ckEdge}]
set delay [expr {$ckStart - $ckEdge / 2}]
append deck "vck8 ck8_source 0 pulse(0 {vdd} $delay $ckEdge $ckEdge $width $ckPeriod)\n"
append deck "vck8b ck8b_source 0 pulse({vdd} 0 $delay $ckEdge $ckEdge $width $ckPeriod)\n"
append deck "rck8 ck8_source ck8 100\nrck8b ck8b_source ck8b 100\n"
set releaseStart [expr {$releaseFall - 5e-12}]
append deck "vrst rst_source 0 pwl(0 {vdd} $releaseStart {vdd} [expr {$releaseStart + 10e-12}] 0)\n"
append deck "rrst rst_source rst 1k\n"

foreach stream {a b} offset {0 1} {
    for {set i 0} {$i < 4} {incr i} {
        set bits {}
        for {set w 0} {$w < $words} {incr w} {
            lappend bits [lindex $pattern [expr {8 * $w + 2 * $i + $offset}]]
        }
        append deck [data_source ${stream}${i}_in $bits]
        append deck "xlaunch_${stream}$i 0 vdd ck2 ${stream}${i}_in ${stream}$i DFFHQNx1_ASAP7_75t_R\n"
    }
}

append deck "xdivider ck8 ck8b rst ck4 ck4b ck2 ck2b vdd_serial 0 txdiv\n"
append deck "xserial_a a0 a1 a2 a3 ck2 ck2b ck4 ck4b stream_a vdd_serial 0 ser4\n"
append deck "xserial_b b0 b1 b2 b3 ck2 ck2b ck4 ck4b stream_b vdd_serial 0 ser4\n"
append deck "xline stream_a stream_b ck8 ck8b q vdd_serial 0 ser2\n"

# Driver input estimate, about a kit INVx2 gate
append deck "cdriver q 0 {4f*cscale}\ncload_wire q 0 {cwire}\n"

set wave [file join $work serial.wave]
# The latches leave the operating point with no unique solution, so the
# run starts from power-up (uic) and settles while reset is held.
append deck ".option klu\n"
append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
append deck "tran 1p $stop 0 1p uic\n"
append deck "linearize v(ck8) v(ck4) v(ck2) v(q) i(vserial) i(vck8)\n"
append deck "wrdata $wave v(ck8) v(ck4) v(ck2) v(q) i(vserial) i(vck8)\n"
append deck ".endc\n.end\n"

set deckPath [file join $work serial.sp]
set handle [open $deckPath w]
puts -nonewline $handle $deck
close $handle

file delete -force $wave
set logPath [file join $work serial.log]
if {[catch {exec ngspice -b $deckPath >& $logPath}]} {
    puts stderr "serial: ngspice failed, see $logPath"
    exit 1
}
set handle [open $logPath]
set log [read $handle]
close $handle
if {[regexp -nocase {(fatal|aborted|timestep too small|singular matrix)} $log]} {
    puts stderr "serial: ngspice reported an error, see $logPath"
    exit 1
}
if {![file exists $wave]} {
    puts stderr "serial: no waveform written, see $logPath"
    exit 1
}

set data [wave::read $wave]
set times [dict get $data time]
set ck8 [dict get $data v(ck8)]
set ck4 [dict get $data v(ck4)]
set ck2 [dict get $data v(ck2)]
set q [dict get $data v(q)]
set current [dict get $data i(vserial)]
set clockCurrent [dict get $data i(vck8)]
set half [expr {$vdd / 2}]
if {[lindex $times end] < 0.99 * $stop} {
    puts stderr "serial: the run stopped at [lindex $times end] s"
    exit 1
}

# DELAY FROM EACH CK8 EDGE TO Q
# Each q crossing is paired with the ck8 crossing before it; a crossing
# after a rising ck8 edge starts an A bit, one after a falling edge a B bit.
set ckRise [wave::crossings $times $ck8 $half rise]
set ckFall [wave::crossings $times $ck8 $half fall]
set ckEdges [lsort -real [concat $ckRise $ckFall]]
set delays [dict create rise,rise {} rise,fall {} fall,rise {} fall,fall {}]
foreach direction {rise fall} {
    foreach crossing [wave::crossings $times $q $half $direction] {
        if {$crossing < $firstLaunch} continue
        set edge [lindex $ckEdges [expr {[lsearch -sorted -real -bisect $ckEdges $crossing]}]]
        set clock [expr {[lsearch -sorted -real -exact $ckRise $edge] >= 0 ? "rise" : "fall"}]
        dict lappend delays $clock,$direction [expr {$crossing - $edge}]
    }
}
proc mean {values} {
    if {[llength $values] == 0} { return NaN }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
set edgeDelays {}
foreach key {rise,rise rise,fall fall,rise fall,fall} {
    lappend edgeDelays [mean [dict get $delays $key]]
}
lassign $edgeDelays afterRiseUp afterRiseDown afterFallUp afterFallDown
set afterRise [expr {($afterRiseUp + $afterRiseDown) / 2}]
set afterFall [expr {($afterFallUp + $afterFallDown) / 2}]
set highWidth [expr {[mean [lmap r [lrange $ckRise 2 end-1] f [lrange $ckFall 2 end-1] {expr {$f - $r}}]]}]
set dcd [expr {2 * $highWidth - $ckPeriod + 2 * ($afterFall - $afterRise)}]

# BITS ON THE LINE
# Sample each UI half a UI after its mean q crossing, from the first launch
# edge on, and slide the received bits along the pattern.
set received {}
foreach edge $ckEdges {
    if {$edge < $firstLaunch - $ui / 4} continue
    set isRise [expr {[lsearch -sorted -real -exact $ckRise $edge] >= 0}]
    set sample [expr {$edge + ($isRise ? $afterRise : $afterFall) + $ui / 2}]
    if {$sample > [lindex $times end]} break
    lappend received [expr {[wave::at $times $q $sample] > $half}]
}
# The slide covers up to 24 UI of latency.
set maxShift 24
set bestErrors -1
set bestShift 0
for {set shift 0} {$shift <= $maxShift} {incr shift} {
    set errors 0
    for {set n 0} {$n < [llength $pattern]} {incr n} {
        set index [expr {$n + $shift}]
        if {$index >= [llength $received]} { incr errors; continue }
        if {[lindex $received $index] != [lindex $pattern $n]} { incr errors }
    }
    if {$bestErrors < 0 || $errors < $bestErrors} {
        set bestErrors $errors
        set bestShift $shift
    }
}

# LATENCY
# From the ck2 edge that launches word 0 to the q crossing that starts its
# first bit.
set firstIndex [lsearch -sorted -real -bisect $ckEdges [expr {$firstLaunch - $ui / 4}]]
set firstBitEdge [lindex $ckEdges [expr {$firstIndex + 1 + $bestShift}]]
set firstBit [expr {$firstBitEdge + $afterRise}]

# Q EDGES, 10 TO 90 PERCENT
set low [expr {0.1 * $vdd}]
set high [expr {0.9 * $vdd}]
set highRises [wave::crossings $times $q $high rise]
set rises {}
foreach start [wave::crossings $times $q $low rise] {
    set end [lindex $highRises [expr {[lsearch -sorted -real -bisect $highRises $start] + 1}]]
    if {$end ne "" && $end - $start < $ui} { lappend rises [expr {$end - $start}] }
}
set lowFalls [wave::crossings $times $q $low fall]
set falls {}
foreach start [wave::crossings $times $q $high fall] {
    set end [lindex $lowFalls [expr {[lsearch -sorted -real -bisect $lowFalls $start] + 1}]]
    if {$end ne "" && $end - $start < $ui} { lappend falls [expr {$end - $start}] }
}

set from [expr {$firstLaunch + $settleWords * $wordPeriod}]
set to [expr {$from + ($words - $settleWords) * $wordPeriod}]
set energy [measure::energy_pj_bit $times $current $vdd $from $to 16e9]
# The bench clock ramps far slower than its 100 ohm charges the gates, so
# its source gets the charge back and its power means nothing. We report
# the ck8 gate load instead, from the charge it takes on rising edges.
set clockCharge [measure::average $times [lmap i $clockCurrent {expr {max(0.0, -$i)}}] $from $to]
set ck8Load [expr {$clockCharge * $ckPeriod / $vdd}]

# FIRST DIVIDER EDGES AFTER RESET
# Counted in ck8 rising edges after rst crosses vdd/2.
set releaseTime [expr {$releaseStart + 5e-12}]
set riseAfter [lsearch -sorted -real -bisect $ckRise $releaseTime]
set firstCk4 [lindex [lmap t [wave::crossings $times $ck4 $half rise] {if {$t > $releaseTime} {set t} else continue}] 0]
set firstCk2 [lindex [lmap t [wave::crossings $times $ck2 $half rise] {if {$t > $releaseTime} {set t} else continue}] 0]
set ck4Edge [lsearch -sorted -real -bisect $ckRise $firstCk4]
set ck2Edge [lsearch -sorted -real -bisect $ckRise $firstCk2]
set launch $firstCk2

puts [format "errors = %d" $bestErrors]
puts [format "bits = %d" [llength $pattern]]
puts [format "latency_ps = %.2f" [expr {($firstBit - $launch) * 1e12}]]
puts [format "latency_ui = %d" [expr {round(($firstBitEdge - $firstLaunch) / $ui)}]]
puts [format "launch_delay_ps = %.2f" [expr {($launch - $firstLaunch) * 1e12}]]
puts [format "delay_after_rise_ps = %.2f" [expr {$afterRise * 1e12}]]
puts [format "delay_after_fall_ps = %.2f" [expr {$afterFall * 1e12}]]
puts [format "dcd_ps = %.2f" [expr {$dcd * 1e12}]]
puts [format "rise_ps = %.2f" [expr {[mean $rises] * 1e12}]]
puts [format "fall_ps = %.2f" [expr {[mean $falls] * 1e12}]]
puts [format "ck4_first_edge = %d" [expr {$ck4Edge - $riseAfter}]]
puts [format "ck2_first_edge = %d" [expr {$ck2Edge - $riseAfter}]]
puts [format "ck4_delay_ps = %.2f" [expr {($firstCk4 - [lindex $ckRise $ck4Edge]) * 1e12}]]
puts [format "ck2_delay_ps = %.2f" [expr {($firstCk2 - [lindex $ckRise $ck2Edge]) * 1e12}]]
puts [format "power_mw = %.3f" [expr {$energy * 16e9 * 1e-9}]]
puts [format "ck8_load_ff = %.2f" [expr {$ck8Load * 1e15}]]
puts [format "energy_pj_bit = %.4f" $energy]
