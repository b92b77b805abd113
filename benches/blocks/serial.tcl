set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {prbs wave measure spice window} {
    source [file join $root benches lib $library.tcl]
}

proc fail {message} {
    puts stderr "serial: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2}]
set spice::folder $env(SIGNOFF_DIR)
set spice::includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root spice tx.sp]]

# TX_WORD BUDGET
if {[catch {
    set budget [window::sdc_budget [file join $root flow norvane_top.sdc]]
    window::same_budget $budget [window::sdc_budget [file join $root flow lane lane.sdc]]
} message]} {
    fail $message
}

# TIMING
# ck8 crosses vdd/2 rising at clockStart + n*period. Reset falls in the
# middle of a high phase so that the divider sees a clean release.
set ui 62.5e-12
set period 125e-12
set edge 9e-12
set clockStart 54.5e-12
set releaseCycle 5
set releaseFall [expr {$clockStart + ($releaseCycle - 1) * $period + 31e-12}]
set wordPeriod 500e-12
set settleWords 2
set tailWords 1

# SEARCH
# Offsets are word changes at the register's D pins after ck2's rising edge
# at the register, in ps. The staircases start inside the window and step
# outwards, one word change a step.
set nominal 250.0
set earlyRange {6.0 -8.0}
set lateRange {474.0 496.0}
set step 1.0
set guard 2.0
set compareWords 64

# BENCH SOURCES
# Each D pin is driven like a flop output, by a two-fin inverter behind
# 100 ohm on the bench's own supply, so the source carries the complement.
proc sources {} {
    global period edge clockStart releaseFall
    set high [expr {$period / 2 - $edge}]
    set start [format %.4e [expr {$clockStart - $edge / 2}]]
    set phase "(time-$start-$period*floor((time-$start)/$period))"
    set top [format %.4e [expr {$edge + $high}]]
    set fall [format %.4e [expr {2 * $edge + $high}]]
    set ramp "(time<$start ? 0 : ($phase<$edge ? $phase/$edge : ($phase<$top ? 1 : ($phase<$fall ? 1-($phase-$top)/$edge : 0))))"
    set lines [list "v_ser vdd_ser 0 {vdd}" "v_source vdd_source 0 {vdd}"]
    # The clock sources set no breakpoints, so that ngspice does not restart
    # its step four times a period.
    lappend lines "b_ck8 ck8_source 0 v={vdd}*$ramp" "b_ck8b ck8b_source 0 v={vdd}*(1-$ramp)"
    lappend lines "v_ck8 ck8_source ck8_drive 0" "r_ck8 ck8_drive ck8 100" "r_ck8b ck8b_source ck8b 100"
    set release [expr {$releaseFall - 5e-12}]
    lappend lines "v_rst rst_source 0 pwl(0 {vdd} [format %.4e $release] {vdd} [format %.4e [expr {$release + 10e-12}]] 0)" \
        "r_rst rst_source rst 1k"
    return [join $lines \n]
}

proc data_sources {words changes} {
    set lines {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set levels [lmap word $words { expr {[lindex $word $bit] ? 0 : "\{vdd\}"} }]
        lappend lines "v_wb$bit wb${bit}_source 0 [spice::pwl_steps $changes $levels 10e-12]" \
            "r_wb$bit wb${bit}_source wb${bit}_gate 100" \
            "n_wb${bit}_up wb$bit wb${bit}_gate vdd_source vdd_source pmos_rvt l=20n nfin=2" \
            "n_wb${bit}_down wb$bit wb${bit}_gate 0 0 nmos_rvt l=20n nfin=2" \
            "c_wb$bit wb$bit 0 {cwire}"
    }
    return [join $lines \n]
}

set probes {v(ck8) v(xser.ck4) v(xser.ck2) v(ck2tx) v(ser) i(v_ser) i(v_ck8)}
for {set bit 0} {$bit < 8} {incr bit} { lappend probes v(wb$bit) }

# The latches leave the operating point with no unique solution, so every
# run starts from power-up (uic) and settles while reset is held. With a
# step limit of 5 ps or more ngspice gave up at some ck2 edges ("timestep
# too small"), at ff even with 5 ps, so the runs take 4 ps. A run that still
# gives up is run once more at 2 ps and counted in step_fallbacks.
set stepFallbacks 0

proc run_deck {name words changes stop} {
    global probes stepFallbacks
    foreach limit {4p 2p} {
        set body [join [list [sources] [data_sources $words $changes] \
            "xser ck8 ck8b rst wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 ser ck2tx vdd_ser 0 txser" \
            "c_driver ser 0 {4f*cscale}" "c_ser ser 0 {cwire}" \
            ".control" "set num_threads=1" "save [join $probes { }]" \
            "tran $limit [format %.4e $stop] 0 uic" \
            "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
            "wrdata [file join $spice::folder $name.wave] [join $probes { }]" ".endc"] \n]
        if {![catch {spice::run $name $body} message]} break
        set log [file join $spice::folder $name.log]
        if {$limit eq "2p" || ![file readable $log] || ![string match "*Timestep too small*" [spice::read_file $log]]} {
            error $message
        }
        incr stepFallbacks
    }
    set data [wave::read [file join $spice::folder $name.wave]]
    if {[lindex [dict get $data time] end] < 0.99 * $stop} {
        error "$name stopped at [lindex [dict get $data time] end] s"
    }
    return $data
}

proc after_time {times start} {
    return [lmap time $times { expr {$time > $start ? $time : [continue]} }]
}

# FIRST RUN: THE CLOCK EDGES AND THE SOURCE DELAY
# Two word changes after reset give ck2's edges at the register, which
# every later run repeats, and the delay from a source's change to its D
# pin's vdd/2 crossing.
set pattern [prbs::sequence 7 [expr {8 * 512}]]
proc word {index} {
    return [lrange $::pattern [expr {8 * $index}] [expr {8 * $index + 7}]]
}

set calibrationChanges [list 0 [expr {$releaseFall + 850e-12}] [expr {$releaseFall + 1350e-12}]]
set calibrationWords [list {0 0 0 0 0 0 0 0} {1 1 1 1 1 1 1 1} {0 0 0 0 0 0 0 0}]
if {[catch {run_deck clocks $calibrationWords $calibrationChanges [expr {$releaseFall + 1800e-12}]} data]} {
    fail $data
}
set times [dict get $data time]
set clockEdges [after_time [wave::crossings $times [dict get $data v(xser.ck2)] $half rise] $releaseFall]
if {[llength $clockEdges] < 3} {
    fail "ck2 rose [llength $clockEdges] times after reset in the first run"
}
set firstEdge [lindex $clockEdges 0]
set sourceDelays {}
foreach change [lrange $calibrationChanges 1 end] direction {rise fall} {
    for {set bit 0} {$bit < 8} {incr bit} {
        set crossing [lindex [after_time [wave::crossings $times [dict get $data v(wb$bit)] $half $direction] $change] 0]
        if {$crossing eq ""} {
            fail "wb$bit did not $direction after its source changed in the first run"
        }
        lappend sourceDelays [expr {$crossing - $change}]
    }
}
set sourceDelay [expr {[tcl::mathop::+ {*}$sourceDelays] / [llength $sourceDelays]}]

# ONE PROBE RUN
# Word 0 stands on the D pins from the start, and word w changes at its
# offset after the w-th ck2 edge after reset, so the register should take it
# on the next edge. Settling words lead and trailing words follow the
# segments, all at the nominal offset.
set runCount 0
set runs {}

proc probe {segments} {
    global nominal settleWords tailWords sourceDelay firstEdge wordPeriod runCount runs
    incr runCount
    set name probe$runCount
    set kinds [lrepeat [expr {$settleWords + 1}] settle]
    set offsets [lrepeat [expr {$settleWords + 1}] $nominal]
    set patterns [lrepeat [expr {$settleWords + 1}] prbs]
    foreach segment $segments {
        lassign $segment kind values pattern
        lappend kinds {*}[lrepeat [llength $values] $kind]
        lappend offsets {*}$values
        lappend patterns {*}[lrepeat [llength $values] $pattern]
    }
    lappend kinds {*}[lrepeat $tailWords tail]
    lappend offsets {*}[lrepeat $tailWords $nominal]
    lappend patterns {*}[lrepeat $tailWords prbs]
    set count [llength $offsets]
    # Flip words alternate between 01010101 and its complement, so that
    # every D pin changes at every change, four rising and four falling.
    set words {}
    set flip {0 1 0 1 0 1 0 1}
    foreach pattern $patterns index [lsearch -all $offsets *] {
        if {$pattern eq "flip"} {
            set flip [lmap bit $flip { expr {1 - $bit} }]
            lappend words $flip
        } else {
            lappend words [word $index]
        }
    }
    set changes [list 0]
    for {set index 1} {$index < $count} {incr index} {
        lappend changes [expr {$firstEdge + ($index - 1) * $wordPeriod + [lindex $offsets $index] * 1e-12 - $sourceDelay}]
    }
    # The last word's bits have left ser about 1.1 ns after the edge that
    # takes it.
    set stop [expr {$firstEdge + ($count - 1) * $wordPeriod + 1.25e-9}]
    set data [run_deck $name $words $changes $stop]
    set measured [measure_run $data $words $kinds $changes]
    dict set measured offsets $offsets
    dict set measured kinds $kinds
    lappend runs $measured

    # A change that comes too early makes the register take its word one
    # edge early, which loses the word before; one that comes too late
    # leaves the word before in its place. So an early change is judged by
    # the word before it and a late one by its own word.
    set passed [dict get $measured passed]
    set results {}
    set index [expr {$settleWords + 1}]
    foreach segment $segments {
        lassign $segment kind values
        set flags {}
        foreach value $values {
            lappend flags [lindex $passed [expr {$kind eq "early" ? $index - 1 : $index}]]
            incr index
        }
        lappend results $flags
    }
    return $results
}

# MEASURE ONE RUN
proc measure_run {data words kinds changes} {
    global half ui wordPeriod
    set times [dict get $data time]
    set count [llength $words]
    set clockEdges [after_time [wave::crossings $times [dict get $data v(xser.ck2)] $half rise] $::releaseFall]
    set portEdges [wave::crossings $times [dict get $data v(ck2tx)] $half rise]
    if {[llength $clockEdges] < $count + 1} {
        error "ck2 rose [llength $clockEdges] times after reset for $count words"
    }
    if {abs([lindex $clockEdges 0] - $::firstEdge) > 1e-12} {
        error "ck2's first edge moved by [format %.2f [expr {([lindex $clockEdges 0] - $::firstEdge) * 1e12}]] ps from the first run"
    }

    # ARRIVALS AT THE D PINS
    # Each change is counted from the ck2 edge it was placed after, at the
    # register and at the port. Its earliest and latest bit are kept.
    set arrivals {}
    set portArrivals {}
    set portDelays {}
    for {set index 0} {$index < $count} {incr index} {
        set reference [lindex $clockEdges [expr {max(0, $index - 1)}]]
        set port [lindex [after_time $portEdges $reference] 0]
        if {$port eq "" || $port - $reference > $wordPeriod / 2} {
            error "no ck2tx edge follows ck2's edge at [format %.1f [expr {$reference * 1e12}]] ps"
        }
        lappend portDelays [expr {$port - $reference}]
        if {$index == 0} {
            lappend arrivals {}
            lappend portArrivals {}
            continue
        }
        set expected [expr {[lindex $changes $index] + $::sourceDelay}]
        set crossings {}
        for {set bit 0} {$bit < 8} {incr bit} {
            if {[lindex $words $index $bit] == [lindex $words [expr {$index - 1}] $bit]} continue
            set crossing ""
            foreach time [wave::crossings $times [dict get $data v(wb$bit)] $half both] {
                if {abs($time - $expected) < 50e-12} {
                    set crossing $time
                    break
                }
            }
            if {$crossing eq ""} {
                error "wb$bit did not change within 50 ps of [format %.1f [expr {$expected * 1e12}]] ps for word $index"
            }
            lappend crossings $crossing
        }
        if {[llength $crossings] == 0} {
            lappend arrivals {}
            lappend portArrivals {}
            continue
        }
        set first [tcl::mathfunc::min {*}$crossings]
        set last [tcl::mathfunc::max {*}$crossings]
        lappend arrivals [list [expr {($first - $reference) * 1e12}] [expr {($last - $reference) * 1e12}]]
        lappend portArrivals [list [expr {($first - $port) * 1e12}] [expr {($last - $port) * 1e12}]]
    }

    # BITS ON THE LINE
    # Each ser crossing is paired with the ck8 crossing before it; one after
    # a rising ck8 edge starts an A bit, one after a falling edge a B bit.
    # Each UI is sampled half a UI after its mean crossing.
    set ckRise [wave::crossings $times [dict get $data v(ck8)] $half rise]
    set ckFall [wave::crossings $times [dict get $data v(ck8)] $half fall]
    set ckEdges [lsort -real [concat $ckRise $ckFall]]
    set line [dict get $data v(ser)]
    set delays {rise {} fall {}}
    foreach direction {rise fall} {
        foreach crossing [wave::crossings $times $line $half $direction] {
            if {$crossing < [lindex $clockEdges 0]} continue
            set clock [lindex $ckEdges [lsearch -sorted -real -bisect $ckEdges $crossing]]
            set kind [expr {[lsearch -sorted -real -exact $ckRise $clock] >= 0 ? "rise" : "fall"}]
            dict lappend delays $kind [expr {$crossing - $clock}]
        }
    }
    foreach kind {rise fall} {
        if {[llength [dict get $delays $kind]] == 0} {
            error "ser never moved after a $kind of ck8"
        }
        set after($kind) [measure_mean [dict get $delays $kind]]
    }
    set slots {}
    set samples {}
    foreach clock $ckEdges {
        if {$clock < [lindex $clockEdges 0]} continue
        set kind [expr {[lsearch -sorted -real -exact $ckRise $clock] >= 0 ? "rise" : "fall"}]
        set sample [expr {$clock + $after($kind) + $ui / 2}]
        if {$sample > [lindex $times end]} break
        lappend slots $clock
        lappend samples [expr {[wave::at $times $line $sample] > $half}]
    }

    # WORDS ON THE LINE
    # The leading nominal words fix where word 0's first bit sits, and word
    # w must then appear whole 8w bits later.
    set leading {}
    foreach kind $kinds index [lsearch -all $kinds *] {
        if {$kind eq "nominal"} {
            lappend leading $index
        } elseif {[llength $leading] > 0} {
            break
        }
    }
    if {[llength $leading] == 0} {
        error "the run holds no nominal words"
    }
    set bases {}
    for {set base 0} {$base <= 48} {incr base} {
        set match 1
        foreach index $leading {
            if {[lrange $samples [expr {$base + 8 * $index}] [expr {$base + 8 * $index + 7}]] ne [lindex $words $index]} {
                set match 0
                break
            }
        }
        if {$match} { lappend bases $base }
    }
    if {[llength $bases] != 1} {
        error "the nominal words appear on the line at [llength $bases] places"
    }
    set base [lindex $bases 0]
    if {$base + 8 * $count > [llength $samples]} {
        error "the line holds [llength $samples] bits, too few for $count words"
    }
    set passed {}
    set errors {}
    for {set index 0} {$index < $count} {incr index} {
        set got [lrange $samples [expr {$base + 8 * $index}] [expr {$base + 8 * $index + 7}]]
        set wrong 0
        foreach bit $got want [lindex $words $index] {
            if {$bit != $want} { incr wrong }
        }
        lappend passed [expr {$wrong == 0}]
        lappend errors $wrong
    }

    # LATENCY
    # From the ck2 edge that takes the first leading word to the ser
    # crossing that starts its first bit, and in UI from the ck8 edge that
    # made that ck2 edge.
    set first [lindex $leading 0]
    set taken [lindex $clockEdges $first]
    set firstSlot [lindex $slots [expr {$base + 8 * $first}]]
    set firstBit [expr {$firstSlot + $after(rise)}]
    set source [lindex $ckRise [lsearch -sorted -real -bisect $ckRise $taken]]

    return [dict create arrivals $arrivals port_arrivals $portArrivals port_delays $portDelays \
        passed $passed errors $errors leading $leading after_rise $after(rise) after_fall $after(fall) \
        latency [expr {$firstBit - $taken}] latency_ui [expr {round(($firstSlot - $source) / $ui)}] \
        clock_edges $clockEdges ck_rise $ckRise ck_fall $ckFall data $data]
}

proc measure_mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# SEARCH
if {[catch {window::search probe $nominal $earlyRange $lateRange $step $guard $compareWords} found]} {
    fail $found
}

# WINDOW
# Each edge comes from the run that held it for compareWords changes in a
# row: the early edge is the latest bit of those changes and the late edge
# the earliest, so that every bit was seen to pass on both sides of the
# window. A change that moves no bit tests nothing and is not counted.
set counted {}
set portDelays {}
foreach side {early late} {
    set run [lindex $runs [expr {[dict get $found ${side}_run] - 1}]]
    set register {}
    set port {}
    foreach kind [dict get $run kinds] arrival [dict get $run arrivals] portArrival [dict get $run port_arrivals] {
        if {$kind ne $side || $arrival eq ""} continue
        set which [expr {$side eq "early" ? 1 : 0}]
        lappend register [lindex $arrival $which]
        lappend port [lindex $portArrival $which]
    }
    dict set counted $side [llength $register]
    set pick [expr {$side eq "early" ? "max" : "min"}]
    set window($side) [tcl::mathfunc::$pick {*}$register]
    set windowPort($side) [tcl::mathfunc::$pick {*}$port]
    lappend portDelays {*}[dict get $run port_delays]
}
set words [expr {min([dict get $counted early], [dict get $counted late])}]
if {$words < $compareWords} {
    fail "only $words word changes held an edge in its confirming run"
}
set windowEarly $window(early)
set windowLate $window(late)
set windowEarlyPort $windowPort(early)
set windowLatePort $windowPort(late)
set portDelay [expr {[measure_mean $portDelays] * 1e12}]
if {[catch {window::margins $budget $windowEarlyPort $windowLatePort} margins]} {
    fail $margins
}

# NOMINAL WORDS OF THE FIRST SEARCH RUN
set locating [lindex $runs 0]
set leading [dict get $locating leading]
set data [dict get $locating data]
set times [dict get $data time]
set errors 0
foreach index $leading {
    incr errors [lindex [dict get $locating errors] $index]
}
set clockEdges [dict get $locating clock_edges]
set from [lindex $clockEdges [lindex $leading 0]]
set to [lindex $clockEdges [expr {[lindex $leading end] + 1}]]
set energy [measure::energy_pj_bit $times [dict get $data i(v_ser)] $vdd $from $to 16e9]
# The bench clock ramps far slower than its 100 ohm charges the gates, so
# its source gets the charge back and its power means nothing. The ck8
# gate load comes from the charge it takes on rising edges instead.
set clockCharge [measure::average $times [lmap i [dict get $data i(v_ck8)] {expr {max(0.0, -$i)}}] $from $to]
set ck8Load [expr {$clockCharge * $period / $vdd}]

# SER EDGES, 10 TO 90 PERCENT
set line [dict get $data v(ser)]
set low [expr {0.1 * $vdd}]
set high [expr {0.9 * $vdd}]
set highRises [wave::crossings $times $line $high rise]
set rises {}
foreach start [wave::crossings $times $line $low rise] {
    if {$start < $from || $start > $to} continue
    set end [lindex $highRises [expr {[lsearch -sorted -real -bisect $highRises $start] + 1}]]
    if {$end ne "" && $end - $start < $ui} { lappend rises [expr {$end - $start}] }
}
set lowFalls [wave::crossings $times $line $low fall]
set falls {}
foreach start [wave::crossings $times $line $high fall] {
    if {$start < $from || $start > $to} continue
    set end [lindex $lowFalls [expr {[lsearch -sorted -real -bisect $lowFalls $start] + 1}]]
    if {$end ne "" && $end - $start < $ui} { lappend falls [expr {$end - $start}] }
}
if {[llength $rises] == 0 || [llength $falls] == 0} {
    fail "ser made [llength $rises] whole rising and [llength $falls] whole falling edges over the nominal words"
}
set ckRise [dict get $locating ck_rise]
set ckFall [dict get $locating ck_fall]
set highWidths {}
foreach rise $ckRise {
    if {$rise < $from || $rise > $to} continue
    set fall [lindex $ckFall [expr {[lsearch -sorted -real -bisect $ckFall $rise] + 1}]]
    if {$fall ne ""} { lappend highWidths [expr {$fall - $rise}] }
}
set afterRise [dict get $locating after_rise]
set afterFall [dict get $locating after_fall]
set dcd [expr {2 * [measure_mean $highWidths] - $period + 2 * ($afterFall - $afterRise)}]

# FIRST DIVIDER EDGES AFTER RESET
# Counted in ck8 rising edges after rst crosses vdd/2.
set releaseTime $releaseFall
set riseAfter [lsearch -sorted -real -bisect $ckRise $releaseTime]
set firstCk4 [lindex [after_time [wave::crossings $times [dict get $data v(xser.ck4)] $half rise] $releaseTime] 0]
set firstCk2 [lindex $clockEdges 0]
set ck4Edge [lsearch -sorted -real -bisect $ckRise $firstCk4]
set ck2Edge [lsearch -sorted -real -bisect $ckRise $firstCk2]

# FIGURES
proc report {name value {format %.2f}} {
    puts "$name = [format $format $value]"
}
report window_early_ps $windowEarly
report window_late_ps $windowLate
report ck2tx_delay_ps $portDelay
report ck2tx_delay_spread_ps [expr {([tcl::mathfunc::max {*}$portDelays] - [tcl::mathfunc::min {*}$portDelays]) * 1e12}]
report window_early_port_ps $windowEarlyPort
report window_late_port_ps $windowLatePort
report tx_word_earliest_ps [dict get $budget earliest]
report tx_word_latest_ps [dict get $budget latest]
report margin_early_ps [dict get $margins early]
report margin_late_ps [dict get $margins late]
report window_margin_ps [dict get $margins worst]
report words $words %d
report resolution_ps [dict get $found resolution]
report search_runs [dict get $found runs] %d
report step_fallbacks $stepFallbacks %d
report errors $errors %d
report bits [expr {8 * [llength $leading]}] %d
report latency_ps [expr {[dict get $locating latency] * 1e12}]
report latency_ui [dict get $locating latency_ui] %d
report delay_after_rise_ps [expr {$afterRise * 1e12}]
report delay_after_fall_ps [expr {$afterFall * 1e12}]
report dcd_ps [expr {$dcd * 1e12}]
report rise_ps [expr {[measure_mean $rises] * 1e12}]
report fall_ps [expr {[measure_mean $falls] * 1e12}]
report ck4_first_edge [expr {$ck4Edge - $riseAfter}] %d
report ck2_first_edge [expr {$ck2Edge - $riseAfter}] %d
report ck2_delay_ps [expr {($firstCk2 - [lindex $ckRise $ck2Edge]) * 1e12}]
report power_mw [expr {$energy * 16e9 * 1e-9}] %.4f
report ck8_load_ff [expr {$ck8Load * 1e15}]
report energy_pj_bit $energy %.4f
report cpu_s $spice::cpu %.1f
