set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {wave prbs measure spice code timing json window} {
    source [file join $here lib $library.tcl]
}

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set ui 62.5e-12
set period 125e-12
set edge 8e-12
set clockStart 100e-12
set reference [expr {$clockStart + $edge / 2}]
set rate 16e9

set spice::folder $folder
# LANE_NGSPICE caps the ngspice runs started at once (one by default).
if {[info exists env(LANE_NGSPICE)]} {
    if {![string is integer -strict $env(LANE_NGSPICE)] || $env(LANE_NGSPICE) < 1} {
        puts stderr "lane: LANE_NGSPICE must be a count of 1 or more, not '$env(LANE_NGSPICE)'"
        exit 1
    }
    set spice::limit $env(LANE_NGSPICE)
}
set spice::includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
    [file join $root build channel trace3.sp] [file join $root build channel trace4.sp] \
    [file join $root spice tx.sp] [file join $root spice rx.sp] \
    [file join $root spice sepd.sp] [file join $root spice deser4.sp] \
    [file join $root spice ckpath.sp] [file join $root spice lane.sp]]

proc fail {message} {
    puts stderr "lane: $message"
    exit 1
}

proc report {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# SUPPLIES AND BENCH SOURCES
set groups {vdd_logic vdd_ser vdd_drv vdd_aggr vdd_rx vdd_ckdrv vdd_ckrx vdd_pi vdd_ckbuf}

proc supplies {{groups ""}} {
    if {$groups eq ""} { set groups $::groups }
    set lines {}
    foreach group $groups {
        lappend lines "v_$group $group 0 {vdd}"
    }
    return [join $lines \n]
}

proc clock_source {name node start} {
    set high [expr {$::period / 2 - $::edge}]
    return "v_$name ${node}_src 0 pulse(0 {vdd} [format %.4e $start] $::edge $::edge [format %.4e $high] $::period)\nr_$name ${node}_src $node 50"
}

# The same clock as a behavioural source. A pulse source sets a breakpoint
# at each of its corners, four a period, and ngspice restarts its step after
# every one; this source sets none.
proc clock_wave {name node start} {
    global period edge
    set high [expr {$period / 2 - $edge}]
    set at [format %.4e $start]
    set phase "(time-$at-$period*floor((time-$at)/$period))"
    set rise [format %.4e $edge]
    set top [format %.4e [expr {$edge + $high}]]
    set fall [format %.4e [expr {2 * $edge + $high}]]
    return "b_$name ${node}_src 0 v={vdd}*(time<$at ? 0 : ($phase<$rise ? $phase/$rise : ($phase<$top ? 1 : ($phase<$fall ? 1-($phase-$top)/$rise : 0))))\nr_$name ${node}_src $node 50"
}

proc clock_source_inverted {name node start} {
    set high [expr {$::period / 2 - $::edge}]
    return "v_$name ${node}_src 0 pulse({vdd} 0 [format %.4e $start] $::edge $::edge [format %.4e $high] $::period)\nr_$name ${node}_src $node 50"
}

proc static_line {name node value} {
    return "v_$name ${node}_src 0 [expr {$value ? {{vdd}} : 0}]\nr_$name ${node}_src $node 1k"
}

proc lane_instance {} {
    set ports {ck8 ck8b rst_tx}
    for {set n 0} {$n < 8} {incr n} { lappend ports wb$n }
    lappend ports aggr1 aggr3 cki ckq aggr_cki aggr_ckq vref cal rst_rx
    for {set n 0} {$n < 16} {incr n} { lappend ports therm$n }
    lappend ports sign0 sign1 {*}[trim_names]
    for {set n 0} {$n < 24} {incr n} { lappend ports out$n }
    lappend ports ck2 ck2tx {*}$::groups 0
    return "xlane [join $ports { }] lane"
}

# vref sits behind 1 kohm on 1 pF, a 1 ns time constant, so it starts at its
# level rather than settling through the first nanoseconds of every run.
proc vref_source {} {
    return "v_vref vref_src 0 {vdd/2}\nr_vref vref_src vref 1k\nc_vref vref 0 {1p*cscale}\n.ic v(vref)=[expr {$::vdd / 2}]"
}

# EQUIVALENT INTERPOLATOR INPUT
# The charge of piin's clock inputs a net, over vdd, from benches/blocks/piin.sp.
set pieqLoads {ss 2.75e-15 tt 3.13e-15 ff 3.69e-15}

proc pieq_param {} {
    set corner $::env(SIGNOFF_CORNER)
    if {![dict exists $::pieqLoads $corner]} {
        error "no equivalent interpolator input for corner '$corner'"
    }
    return ".param cpieq=[dict get $::pieqLoads $corner]"
}

proc common_sources {} {
    global vdd clockStart
    set lines [list [supplies]]
    lappend lines [clock_source ck8 ck8 $clockStart] [clock_source_inverted ck8b ck8b $clockStart]
    lappend lines [clock_source cki cki $clockStart]
    lappend lines [clock_source ckq ckq [expr {$clockStart + $::period / 4}]]
    lappend lines [vref_source]
    lappend lines "v_rsttx rst_tx_src 0 pwl(0 {vdd} 300p {vdd} 310p 0)\nr_rsttx rst_tx_src rst_tx 1k"
    return [join $lines \n]
}

# The receive path leaves reset once the forwarded clocks run. Its first word
# clock edge at code 0 is estimated for the corner; the clock sweep checks it.
set rxReset 0.8e-9
set wordEstimates {tt 1.27e-9 ss 1.32e-9 ff 1.24e-9}

proc rx_reset {} {
    set at [format %.4e $::rxReset]
    return "v_rstrx rst_rx_src 0 pwl(0 {vdd} $at {vdd} [format %.4e [expr {$::rxReset + 10e-12}]] 0)\nr_rstrx rst_rx_src rst_rx 1k"
}

# SLICER TRIMS
# Six lines a slicer, most significant first, in the order D0, E0, D1, E1.
proc trim_names {} {
    set names {}
    foreach slicer {d0 e0 d1 e1} {
        for {set bit 5} {$bit >= 0} {incr bit -1} { lappend names trim_${slicer}_$bit }
    }
    return $names
}

proc trim_sources {trims} {
    set lines {}
    foreach slicer {d0 e0 d1 e1} trim $trims {
        if {![string is integer -strict $trim] || $trim < 0 || $trim > 63} {
            error "trim: '$trim' is not a code from 0 to 63"
        }
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend lines [static_line trim_${slicer}_$bit trim_${slicer}_$bit [expr {($trim >> $bit) & 1}]]
        }
    }
    return [join $lines \n]
}

proc code_sources {code} {
    set lines {}
    set names {}
    for {set n 0} {$n < 16} {incr n} { lappend names therm$n }
    foreach value [code::lines $code] name [concat $names sign0 sign1] {
        lappend lines [static_line $name $name $value]
    }
    return [join $lines \n]
}

proc word_sources {words changes {prefix wb}} {
    set lines {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set values {}
        foreach word $words {
            lappend values [expr {[lindex $word $bit] ? "\{vdd\}" : 0}]
        }
        lappend lines "v_$prefix$bit $prefix${bit}_src 0 [spice::pwl_steps $changes $values 10e-12]\nr_$prefix$bit $prefix${bit}_src $prefix$bit 1k"
    }
    return [join $lines \n]
}

# LOGIC OUTPUT REGISTER
# Eight project flops on vdd_logic stand in for the logic's tx_word register.
# Their clock is ck2tx through an ideal delay, because the logic's own tree
# and clock-to-output are not simulated; the delay is set so that the word
# changes at the latest instant the SDC's tx_word budget allows.
set budget [window::sdc_budget [file join $root flow norvane_top.sdc]]
set latestLaunch [expr {[dict get $budget latest] * 1e-12}]
set launchTrial [expr {$latestLaunch - 20e-12}]

proc launch_clock {delay} {
    return [join [list "e_launch launch_copy 0 ck2tx 0 1" "r_launch_line launch_copy launch_line 50" \
        "t_launch launch_line 0 launch_end 0 z0=50 td=[format %.4e $delay]" "r_launch_end launch_end 0 50" \
        "e_launch_clock launch_drive 0 launch_end 0 2" "r_launch_clock launch_drive ck_launch 100"] \n]
}

proc launch_register {} {
    set lines {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines "x_launch$bit wd$bit ck_launch wb$bit wbn$bit vdd_logic 0 dff"
    }
    return [join $lines \n]
}

# NEIGHBOUR DATA
# Bits as a behavioural source behind 50 ohm. A pwl voltage source sets a
# breakpoint at both corners of every edge, and ngspice restarts its step at
# each, while this source sets none.
proc bit_wave {name node bits start} {
    set points [string range [spice::pwl_bits $bits $start $::ui 10e-12 1] 4 end-1]
    set pairs {}
    foreach {time value} $points { lappend pairs "$time, $value" }
    set rows {}
    for {set first 0} {$first < [llength $pairs]} {incr first 8} {
        lappend rows [join [lrange $pairs $first [expr {$first + 7}]] {, }]
    }
    return "b_$name ${node}_src 0 v={vdd}*pwl(time, [join $rows ",\n+ "])\nr_$name ${node}_src $node 50"
}

proc aggressor_sources {start count} {
    set lines {}
    foreach {name order} {aggr1 9 aggr3 11} {
        lappend lines [bit_wave $name $name [prbs::sequence $order $count] $start]
    }
    return [join $lines \n]
}

# The clock lanes' neighbours take PRBS9 beside CKI and PRBS11 beside CKQ,
# read from bit 256 on so that they do not repeat the data lane's neighbours.
# They rest low until start.
set clockNeighbourSkip 256

proc clock_neighbour_bits {order count} {
    return [lrange [prbs::sequence $order [expr {$::clockNeighbourSkip + $count}]] $::clockNeighbourSkip end]
}

proc clock_neighbour_sources {start count} {
    set lines {}
    foreach {name order} {aggr_cki 9 aggr_ckq 11} {
        lappend lines [bit_wave $name $name [concat 0 [clock_neighbour_bits $order $count]] [expr {$start - $::ui}]]
    }
    return [join $lines \n]
}

proc save_lines {file vectors} {
    return ".save [join $vectors { }]\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nrun\nrusage time\nwrdata [file join $::folder $file] [join $vectors { }]\n.endc"
}

proc outputs {} {
    set vectors {}
    for {set n 0} {$n < 24} {incr n} { lappend vectors v(out$n) }
    return $vectors
}

# DRIVER OUTPUT IMPEDANCE
# Two-point slope about vdd/2 with the input held high, then low.
proc driver_impedance {} {
    set results {}
    foreach {name level} {up 1 down 0} {
        set body "v_supply vdd_drv 0 {vdd}\n[static_line d d $level]\nxdrv d pad vdd_drv 0 txdrv\nv_pad pad 0 {vdd/2}\n.control\nset numdgt=10\nalter v_pad dc = [expr {$::vdd / 2 - 0.025}]\nop\nalter v_pad dc = [expr {$::vdd / 2 + 0.025}]\nop\nlet slope = 0.05/(op2.v_pad#branch-op1.v_pad#branch)\nprint slope\n.endc"
        set log [spice::run driver_$name $body]
        if {![regexp {slope\s*=\s*(\S+)} $log -> ohms]} {
            error "no output impedance in driver_$name.log"
        }
        lappend results [expr {abs($ohms)}]
    }
    return $results
}

# SLICER SAMPLING INSTANT
# The time after the clock's mid-rail crossing at which a 100 mV step on sin
# stops reaching the decision, found by bisection for a rising and a falling
# step; their mean is added to each slicer clock edge.
proc aperture_deck {low high at} {
    set clock 100e-12
    return "v_supply vdd_rx 0 {vdd}
v_ref vref 0 {vdd/2}
v_in sin_src 0 pwl(0 {vdd/2+$low} [format %.4e [expr {$at - 2.5e-12}]] {vdd/2+$low} [format %.4e [expr {$at + 2.5e-12}]] {vdd/2+$high})
r_in sin_src sin 50
v_ck ck_src 0 pulse(0 {vdd} [format %.4e $clock] 10p 10p 52.5p 125p)
r_ck ck_src ck 100
xs sin vref ck vdd_rx 0 0 0 0 0 q qb vdd_rx 0 slicer
c_q q 0 {3f*cscale}
c_qb qb 0 {3f*cscale}
.tran 1p 180p uic
.control
run
meas tran decision find v(q) at=175p
rusage time
.endc"
}

# Both bisections run side by side, one step at a time.
proc sampling_offset {} {
    global vdd folder
    set clock 100e-12
    set steps {rise {-0.05 0.05} fall {0.05 -0.05}}
    set early {rise -30e-12 fall -30e-12}
    set late {rise 40e-12 fall 40e-12}
    for {set step 0} {$step < 9} {incr step} {
        set names {}
        set bodies {}
        dict for {name levels} $steps {
            set middle [expr {([dict get $early $name] + [dict get $late $name]) / 2}]
            lappend names aperture_$name
            lappend bodies [aperture_deck {*}$levels [expr {$clock + 5e-12 + $middle}]]
        }
        spice::run_many $names $bodies
        dict for {name levels} $steps {
            set log [spice::check_log aperture_$name]
            if {![regexp {decision\s*=\s*(\S+)} $log -> level] || ![string is double -strict $level]} {
                error "no decision in aperture_$name.log"
            }
            set middle [expr {([dict get $early $name] + [dict get $late $name]) / 2}]
            # a step that arrived in time decides for its new level
            if {($level > $vdd / 2) == ([lindex $levels 1] > 0)} {
                dict set early $name $middle
            } else {
                dict set late $name $middle
            }
        }
    }
    set results [lmap name {rise fall} { expr {([dict get $early $name] + [dict get $late $name]) / 2} }]
    return [expr {([lindex $results 0] + [lindex $results 1]) / 2}]
}

# SLICER THRESHOLD AGAINST TRIM CODE
# One slicer behind the pad and rxfe for each code, all in one deck, each
# with its own vref and clock resistor. Every round steps each pad through a
# ladder of levels, one a cycle, rising, after one settling cycle at the
# lowest; the count of zeros narrows each window. Sub-mV ripple on vref from
# the kickback can move a threshold just outside a narrowed window, so such a
# window is re-centred on the edge it missed, at most three times. The first
# window spans the pad's whole range below vref; the lowest codes read 1 at
# every level in it, and are returned apart as reading 1 down to ground.
set thresholdCodes {0 16 24 28 30 31 32 33 34 36 40 48 63}
set thresholdTop 0.25

proc threshold_deck {codes windows levels} {
    global period vdd
    set high [expr {$period / 2 - 10e-12}]
    set lines [list "v_rx vdd_rx 0 {vdd}" "v_ck ck_src 0 pulse(0 {vdd} 50p 10p 10p [format %.4e $high] [format %.4e $period])"]
    foreach code $codes window $windows {
        lassign $window low top
        set sequence [list $low]
        for {set k 0} {$k < $levels} {incr k} {
            lappend sequence [expr {$low + ($top - $low) * $k / ($levels - 1.0)}]
        }
        set points "0 {vdd/2+$low}"
        set previous $low
        set k 0
        foreach level $sequence {
            append points " [format %.4e [expr {$k * $period + 5e-12}]] {vdd/2+$previous} [format %.4e [expr {$k * $period + 15e-12}]] {vdd/2+$level}"
            set previous $level
            incr k
        }
        set trims [lmap bit {5 4 3 2 1 0} { expr {($code >> $bit) & 1 ? "vdd_rx" : 0} }]
        lappend lines "v_pad$code pad${code}_src 0 pwl($points)\nr_pad$code pad${code}_src pad$code 50" \
            "v_ref$code vref${code}_src 0 {vdd/2}\nr_ref$code vref${code}_src vref$code 1k\nc_ref$code vref$code 0 {1p*cscale}" \
            "r_ck$code ck_src ck$code 100" \
            "xpad$code pad$code vdd_rx 0 pad\nxfe$code pad$code vref$code 0 sin$code vdd_rx 0 rxfe" \
            "xs$code sin$code vref$code ck$code [join $trims { }] q$code qb$code vdd_rx 0 slicer" \
            "c_q$code q$code 0 {3f*cscale}\nc_qb$code qb$code 0 {3f*cscale}" \
            ".ic v(vref$code)=[expr {$vdd / 2}] v(pad$code)=[expr {$vdd / 2 + $low}] v(sin$code)=[expr {$vdd / 2 + $low}]"
    }
    # reltol 1e-2 left every decision of a second run as it was, while a 5 ps
    # step changed four of its twelve
    lappend lines ".options reltol=1e-2" ".tran 2p [format %.4e [expr {($levels + 1) * $period + 20e-12}]] uic"
    return [join $lines \n]
}

proc slicer_thresholds {codes} {
    global folder vdd period thresholdTop
    set floor [expr {-$vdd / 2}]
    set windows [lmap code $codes { list $floor $thresholdTop }]
    set rounds [lmap code $codes { expr 0 }]
    set moves [lmap code $codes { expr 0 }]
    set below {}
    for {set run 0} {$run < 8 && [tcl::mathfunc::min {*}$rounds] < 3} {incr run} {
        set levels [expr {$run == 0 ? 13 : 11}]
        set active {}
        set open {}
        foreach code $codes window $windows round $rounds {
            if {$round < 3} {
                lappend active $code
                lappend open $window
            }
        }
        set body [threshold_deck $active $open $levels]
        append body \n[save_lines threshold$run.txt [lmap code $active { string cat v(q$code) }]]
        spice::run threshold$run $body
        set data [wave::read [file join $folder threshold$run.txt]]
        set times [dict get $data time]
        set index -1
        foreach code $codes window $windows round $rounds move $moves {
            incr index
            if {$round >= 3} continue
            lassign $window low top
            set zeros 0
            for {set k 1} {$k <= $levels} {incr k} {
                if {[wave::at $times [dict get $data v(q$code)] [expr {$k * $period + 120e-12}]] < $vdd / 2} { incr zeros }
            }
            set next [measure::ladder_window $low $top $levels $zeros]
            if {$round == 0 && $next eq "below"} {
                dict set below $code [expr {$floor * 1000}]
                lset rounds $index 3
            } elseif {$next in {below above}} {
                if {$round == 0 || $move >= 3} {
                    error "slicer threshold at code $code lies outside [format %.1f [expr {$low * 1e3}]] to [format %.1f [expr {$top * 1e3}]] mV"
                }
                set edge [expr {$next eq "above" ? $top : $low}]
                lset windows $index [list [expr {$edge - ($top - $low) / 2}] [expr {$edge + ($top - $low) / 2}]]
                lset moves $index [expr {$move + 1}]
            } else {
                lset windows $index $next
                lset rounds $index [expr {$round + 1}]
            }
        }
    }
    if {[tcl::mathfunc::min {*}$rounds] < 3} {
        error "slicer thresholds did not settle in $run runs"
    }
    set measured {}
    foreach code $codes window $windows {
        if {![dict exists $below $code]} {
            dict set measured $code [expr {([lindex $window 0] + [lindex $window 1]) / 2 * 1000}]
        }
    }
    return [list $measured $below]
}

proc after_time {times start} {
    return [lmap time $times { expr {$time > $start ? $time : [continue]} }]
}

# DATA PATH
# The transmit path, the channel with both neighbours held low, and the
# receive pad and rxfe with the four slicers as their load, clocks held low.
# A constant word needs no timing against the launch clock. Its eight-bit
# pattern gives the launch clock's phase, the crossing phase at the slicer
# input and the absolute delay from the bench clock edge to that crossing.
proc data_path {} {
    global vdd ui reference folder
    set constant {1 1 0 1 0 0 1 0}
    set words {}
    for {set n 0} {$n < 8} {incr n} { lappend words wb$n }
    set trims [lmap bit {5 4 3 2 1 0} { expr {(32 >> $bit) & 1 ? "vdd_rx" : 0} }]
    set lines [list [common_sources] [word_sources [list $constant] {0}] \
        [static_line aggr1 aggr1 0] [static_line aggr3 aggr3 0] [static_line cal cal 0] \
        "xtx ck8 ck8b rst_tx [join $words { }] near2 ck2tx vdd_logic vdd_ser vdd_drv 0 tx" \
        "xa1 aggr1 near1 vdd_aggr 0 txdrv\nxa3 aggr3 near3 vdd_aggr 0 txdrv" \
        "xpa1 near1 vdd_aggr 0 pad\nxpa3 near3 vdd_aggr 0 pad" \
        "xtrace near1 near2 near3 far1 far2 far3 0 trace3" \
        "xpf1 far1 vdd_aggr 0 pad\nxpf3 far3 vdd_aggr 0 pad" \
        "xpad far2 vdd_rx 0 pad\nxfe far2 vref cal sin vdd_rx 0 rxfe" \
        [slicer_group sin {0 0 0 0} $trims] \
        [launch_clock $::launchTrial] "x_launch_trial launch_trial_n ck_launch launch_trial launch_trial_n vdd_logic 0 dff"]
    lappend lines ".options reltol=1e-2" ".tran 2p 2.6n uic" [save_lines datapath.txt {v(ck2tx) v(xtx.ser) v(sin) v(vref) v(launch_trial)}]
    spice::run datapath [join $lines \n]
    set data [wave::read [file join $folder datapath.txt]]
    set times [dict get $data time]

    set launches [after_time [wave::crossings $times [dict get $data v(ck2tx)] [expr {$vdd / 2}] rise] 0.5e-9]
    if {[llength $launches] < 3} {
        error "the transmit divider gave [llength $launches] launch edges"
    }
    set from [expr {[lindex $launches 0] + 0.6e-9}]
    set vref [wave::at $times [dict get $data v(vref)] [lindex $times end]]
    set crossings [after_time [wave::crossings $times [dict get $data v(sin)] $vref both] $from]
    set launched [after_time [wave::crossings $times [dict get $data v(xtx.ser)] [expr {$vdd / 2}] both] $from]
    if {[llength $crossings] < 6} {
        error "only [llength $crossings] data crossings reached the slicer input"
    }

    # The serialiser's output moves within a UI of the clock edge; the trace
    # adds the lag at which the two crossing lists line up.
    set lag [timing::pair_lag $launched $crossings]
    set delay [expr {[timing::wrap [expr {[timing::circular_mean $launched $ui] - $reference}] $ui] + $lag}]

    # The pattern holds the complement of each of its runs, so only an
    # unequal pull-up and pull-down part the rising and falling crossings.
    set rises [after_time [wave::crossings $times [dict get $data v(sin)] $vref rise] $from]
    set falls [after_time [wave::crossings $times [dict get $data v(sin)] $vref fall] $from]
    set skew [timing::rise_fall_skew $rises $falls $ui]

    # A toggling copy of the output register on the trial delay gives the
    # register's own clock-to-output, so the lane deck's delay lands the
    # earlier of its rising and falling changes on the latest launch.
    set changes [after_time [wave::crossings $times [dict get $data v(launch_trial)] [expr {$vdd / 2}] both] [lindex $launches 0]]
    set afterEdge [window::after_edges $launches $changes 500e-12]
    if {[llength $afterEdge] < 2} {
        error "the trial output register changed [llength $afterEdge] times"
    }
    set launchDelay [expr {$::launchTrial + $::latestLaunch - [tcl::mathfunc::min {*}$afterEdge]}]
    return [dict create launch [lindex $launches 0] \
        phase [timing::circular_mean $crossings $ui] delay $delay vref $vref skew $skew launch_delay $launchDelay]
}


# DRIVER EDGE
# 10-90 % rise and fall at the pad with only the pad cell as load, the input
# driven like the bench clocks.
proc driver_edge {} {
    set body [join [list "v_supply vdd_drv 0 {vdd}" \
        "v_d d_src 0 pulse(0 {vdd} 100p $::edge $::edge 200p 500p)\nr_d d_src d 50" \
        "xdrv d pad vdd_drv 0 txdrv\nxpad pad vdd_drv 0 pad" ".tran 0.5p 600p uic" \
        ".meas tran rise trig v(pad) val={0.1*vdd} td=50p rise=1 targ v(pad) val={0.9*vdd} td=50p rise=1" \
        ".meas tran fall trig v(pad) val={0.9*vdd} td=250p fall=1 targ v(pad) val={0.1*vdd} td=250p fall=1" \
        ".control\nrun\nrusage time\n.endc"] \n]
    set log [spice::run driver_edge $body]
    foreach name {rise fall} {
        if {![regexp "(?m)^$name\\s*=\\s*(\\S+)" $log -> value($name)] || ![string is double -strict $value($name)] || $value($name) <= 0} {
            error "no $name time in driver_edge.log"
        }
    }
    return [list $value(rise) $value(fall)]
}

# CLOCK PATH AT EVERY CODE
# The sweep deck holds only the clock path and its real loads: both clock
# lanes, the interpolator with its bias, ckbuf, the four slicers with a quiet
# input, and every flop and latch that dclkd0, dclkd1, dclke0, dclke1 and the
# word clock drive in the phase detectors and the deserialiser. The word
# clock retimes the code, so it is made by deser4's own reset flops, Johnson
# pair and ck2drv on dclkd0. The interpolator takes each code on the rising
# word clock edge, so each code moves half-way between edges, as the logic
# would move it. The word clock follows the interpolator by about one step a
# code, so its edges are predicted from the code-0 run; a change found near
# an edge fails the bench. The slicers' input sits 60 mV above vref,
# because a slicer whose input rests exactly on its reference resolves slowly
# and costs the simulator many steps.
#
# The deck runs at the 2 ps step cap nearly throughout, so its cost follows
# its length and its transistor count. Edge times are set by the step cap
# rather than by reltol, so it runs at a looser reltol. The bench clocks are
# behavioural sources: the breakpoints of pulse sources took 28 % of the
# steps at ss and made the slicer clock edges 0.16 to 0.32 ps earlier than
# without them at ss and tt, which the model tolerates. A 2.5 ps cap would
# move them by 0.45 ps, and 4 ps by 2 ps.
set sweepStep 500e-12
set sweepTrim 32
set codeStep [expr {125e-12 / 64}]
# All 64 codes run in one deck. Each deck spends about 1.5 ns on reset
# before its first code, and the first 4 ns of a deck read the clock receiver
# up to 1 ps early while its input coupling settles, so a split repeats both.
set sweepDecks 1
# Within a quadrant the delay follows the code smoothly, so the sweep takes
# every even code and both codes at each quadrant boundary, and the other odd
# codes are placed on the line between their neighbours. Against their
# simulated delays in the whole run of a9f56ff, the placed ones differed by
# 0.18 ps at most (0.03 to 0.08 ps rms at tt, ss and ff). It shortens the
# deck by 12 of its 34 ns.
set sweepCodes {}
for {set code 0} {$code < 64} {incr code} {
    if {$code % 2 == 0 || $code % 16 in {1 15}} {
        lappend sweepCodes $code
    }
}
# The clock receiver's output and taps 1, 7, 13 and 15 of its distribution
# (the right-hand spine), so that each hop is shorter than a period.
set sweepChain {v(xck.ckri) v(xck.i1) v(xck.i7) v(xck.i13) v(xck.i)}
set sweepVectors [concat {v(ck2) v(clkd0) v(clke0) v(clkd1) v(clke1)} $sweepChain]

# CLOCK CROSSTALK
# The clock lanes' neighbours are held low while the codes are swept, so the
# delay table holds the clock path's own delays. After the last code the deck
# steps on to code 0, where the D clocks follow CKI alone and the E clocks
# CKQ alone. At other codes the mixers average the two lanes' crosstalk,
# which only shrinks it. Each slicer clock's four quiet edges of one word
# clock period are its reference: the word clock moves them by up to 0.3 ps
# in a pattern that repeats every word, and that is no crosstalk. The
# reference starts 750 ps after the word clock edge that loads code 0,
# because the E clocks settle by 0.1 to 0.2 ps over the first 600 ps after
# that step. The neighbours then start, late enough that the slicer clocks
# cannot feel them before the reference ends (they lag the neighbours by a
# whole clock path, over 150 ps) wherever the sweep lets that word clock edge
# fall, 60 to 440 ps after the change. The window opens 500 ps after the start,
# once the coupled echoes have built up, and holds 64 bits of each
# neighbour. Every edge in it is taken against its reference edge a whole
# number of words earlier.
set crosstalkCode 0
set crosstalkReference 750e-12
set crosstalkStart 1300e-12
set crosstalkSettle 500e-12
set crosstalkBits 64

# CLOCK PIN LOADS
# With the slicer input quiet every slicer reads 1, so in sepd and deser4 each
# data flop and the NAND3 outputs hold 1 and the votes hold 0. Flops on one
# clock that hold one value load it exactly as one copy of the cell with its
# multipliers raised, at the cost of one cell. Rows are clock, cell, count
# and held value: deser4's d0 capture, vote captures, data shift, vote shift,
# each detector's hold latch and five flops, and deser4's output register.
set sweepLoads {
    dclkd1 dlat 1 1
    dclkd1 dlat 2 0
    dclkd1 dff 8 1
    dclkd1 dff 16 0
    dclke0 dlat 1 1
    dclke0 dff 5 1
    dclke1 dlat 1 1
    dclke1 dff 5 1
    ck2 dff 8 1
    ck2 dff 16 0
}

proc word_clock_divider {} {
    return [join {
        "xreset1 rst_rx dclkd0 reset1 reset1_n vdd_rx 0 dff"
        "xreset2 reset1 dclkd0 reset_sync reset_sync_n vdd_rx 0 dff"
        "xcount_next count_b reset_sync count_a_next vdd_rx 0 nor2"
        "xcount_a count_a_next dclkd0 count_a count_a_n vdd_rx 0 dff"
        "xcount_b count_a dclkd0 count_b count_b_n vdd_rx 0 dff"
        "xck2 count_b_n ck2 vdd_rx 0 ck2drv"
    } \n]
}

# The rows above and the divider's four flops must add up to the clock pins
# of deser4 and of both detectors, or the sweep fails.
proc check_sweep_loads {} {
    global root sweepLoads
    set wanted {}
    foreach {pin count} [spice::clock_pins [file join $root spice deser4.sp]] {
        lassign $pin cell net
        if {![dict exists {ckd dclkd0 ckdb dclkd1 ck2 ck2} $net]} {
            error "sweep loads: deser4.sp clocks a $cell on '$net'"
        }
        dict incr wanted [list $cell [dict get {ckd dclkd0 ckdb dclkd1 ck2 ck2} $net]] $count
    }
    foreach {pin count} [spice::clock_pins [file join $root spice sepd.sp]] {
        lassign $pin cell net
        if {$net ne "ck"} {
            error "sweep loads: sepd.sp clocks a $cell on '$net'"
        }
        foreach clock {dclke0 dclke1} { dict incr wanted [list $cell $clock] $count }
    }
    set held [dict create {dff dclkd0} 4]
    foreach {clock cell count value} $sweepLoads {
        dict incr held [list $cell $clock] $count
    }
    if {[lsort -stride 2 $held] ne [lsort -stride 2 $wanted]} {
        error "sweep loads: the sweep holds [lsort -stride 2 $held], deser4 and sepd hold [lsort -stride 2 $wanted]"
    }
}

# FOUR SLICERS ON ONE TRIM
# Slicers that hold the same trim share one copy of the trim decoder, four
# times as strong, which drives the legs of all four; the slicers themselves
# are whole. The clock edges moved by less than 0.01 ps at ss with the shared
# copy in the clock sweep.
proc slicer_group {input clocks trims} {
    global env
    set decoded {raise0 raise1 raise2 raise3 raise4 lower0 lower1 lower2 lower3 lower4 trim5_bar}
    lassign [spice::shared_part $env(SIGNOFF_NETLIST) slicer $decoded {vdd vss} 4] core shared
    set nets [lmap net $decoded { string cat trim_$net }]
    set lines [list $core $shared]
    lappend lines "xtrim $input vref [lindex $clocks 0] [join $trims { }] d0 d0b vdd_rx 0 [join $nets { }] slicer_shared_x4"
    foreach slicer {d0 e0 d1 e1} clock $clocks {
        lappend lines "xs$slicer $input vref $clock [join $trims { }] $slicer ${slicer}b vdd_rx 0 [join $nets { }] slicer_core"
    }
    return [join $lines \n]
}

proc clock_loads {} {
    global env sweepLoads
    check_sweep_loads
    set lines [list "v_sin sin_src 0 {vdd/2+0.06}\nr_sin sin_src sin 50"]

    foreach bit {5 4 3 2 1 0} {
        lappend lines [static_line trim_$bit trim_$bit [expr {($::sweepTrim >> $bit) & 1}]]
    }
    lappend lines [slicer_group sin {clkd0 clke0 clkd1 clke1} [lmap bit {5 4 3 2 1 0} { string cat trim_$bit }]]
    lappend lines [word_clock_divider]
    set cells {}
    set index 0
    foreach {clock cell count value} $sweepLoads {
        set name ${cell}_x$count
        if {$name ni $cells} {
            lappend cells $name
            lappend lines [spice::merged_cell $env(SIGNOFF_NETLIST) $cell $count]
        }
        set outputs [expr {$cell eq "dff" ? "held$index held${index}_n" : "held$index"}]
        lappend lines "xheld$index [expr {$value ? {vdd_rx} : 0}] $clock $outputs vdd_rx 0 $name"
        incr index
    }
    return [join $lines \n]
}

# The clock path with each distribution trimmed to what drives the farthest
# taps and the probed ones, and two stages of load beyond: the far spine
# whole, and of the near spine its launch repeater and first stage. The
# other side's loads reach the root no further, and the clock edges moved by
# less than 0.01 ps without them at ss. The pieq loads of the dropped taps
# are left on undriven nets.
proc sweep_path {} {
    global env root
    return [join [list [spice::trimmed_cell $env(SIGNOFF_NETLIST) ckdist {tap15 tap15b tap1 tap7 tap13} {vdd vss} 2] \
        [spice::level_copy [file join $root spice ckpath.sp] ckpath ckpath_sweep {ckdist ckdist_trimmed}]] \n]
}

proc sweep_deck {codes firstWord crosstalk} {
    global sweepStep codeStep ui crosstalkCode crosstalkStart crosstalkSettle crosstalkBits
    set first [expr {$firstWord + [lindex $codes 0] * $codeStep - $sweepStep / 2}]
    set changes {}
    set values {}
    set index 0
    foreach code $codes {
        lappend changes [expr {$index == 0 ? 0 : $first + $index * $sweepStep + ($code - [lindex $codes 0]) * $codeStep}]
        lappend values [code::lines $code]
        incr index
    }
    set stop [expr {[lindex $changes end] + $sweepStep + 300e-12}]
    set window {}
    set neighbours [join [list [static_line aggr_cki aggr_cki 0] [static_line aggr_ckq aggr_ckq 0]] \n]

    # The crosstalk code counts on from the last one, so its change keeps to
    # the word clock as the others do.
    if {$crosstalk} {
        set step [expr {($crosstalkCode - [lindex $codes end]) % 64}]
        set change [expr {[lindex $changes end] + $sweepStep + $step * $codeStep}]
        lappend changes $change
        lappend values [code::lines $crosstalkCode]
        set start [expr {$change + $sweepStep / 2 + $crosstalkStart}]
        set from [expr {$start + $crosstalkSettle}]
        set window [list $change $start $from [expr {$from + $crosstalkBits * $ui}]]
        set stop [expr {[lindex $window end] + 100e-12}]
        set count [expr {int(ceil(($stop - $start) / $ui)) + 1}]
        set neighbours [clock_neighbour_sources $start $count]
    }
    set names {}
    for {set n 0} {$n < 16} {incr n} { lappend names therm$n }
    set lines {}
    set position 0
    foreach name [concat $names sign0 sign1] {
        set levels [lmap value $values { expr {[lindex $value $position] ? "\{vdd\}" : 0} }]
        lappend lines "v_$name ${name}_src 0 [spice::pwl_steps $changes $levels 10e-12]\nr_$name ${name}_src $name 1k"
        incr position
    }
    set ports [concat cki ckq aggr_cki aggr_ckq $names sign0 sign1]
    set body [join [list [supplies {vdd_rx vdd_ckdrv vdd_aggr vdd_ckrx vdd_pi vdd_ckbuf}] \
        [clock_wave cki cki $::clockStart] [clock_wave ckq ckq [expr {$::clockStart + $::period / 4}]] \
        [vref_source] $neighbours \
        [rx_reset] [join $lines \n] \
        [sweep_path] [pieq_param] \
        "xck [join $ports { }] ck2 clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 vdd_ckdrv vdd_aggr vdd_ckrx vdd_pi vdd_ckbuf 0 ckpath_sweep" \
        [clock_loads] \
        ".options reltol=1e-2" ".tran 2p [format %.4e $stop] uic"] \n]
    return [list $body [lrange $changes 1 [llength $codes]-1] $window]
}

proc sweep_rows {name codes changes window} {
    global folder vdd sweepStep
    set data [wave::read [file join $folder $name.txt]]
    set times [dict get $data time]
    set words [wave::crossings $times [dict get $data v(ck2)] [expr {$vdd / 2}] rise]
    foreach change [concat $changes [lrange $window 0 0]] {
        foreach word $words {
            if {abs($word - $change) < 60e-12} {
                return [list {} [lindex [after_time $words $::rxReset] 0] \
                    "$name: a code change at [format %.1f [expr {$change * 1e12}]] ps falls within 60 ps of a word clock edge"]
            }
        }
    }
    set edges {}
    foreach clock {clkd0 clke0 clkd1 clke1} {
        dict set edges $clock [wave::crossings $times [dict get $data v($clock)] [expr {$vdd / 2}] rise]
    }
    set chain [lmap node $::sweepChain { wave::crossings $times [dict get $data $node] [expr {$vdd / 2}] rise }]
    # the first code holds from the start; it is read before the first change
    set rows {}
    foreach code $codes change [concat [expr {[lindex $changes 0] - $sweepStep}] $changes] {
        set from [lindex [after_time $words $change] 0]
        if {$from eq ""} {
            error "$name: no word clock edge after the change to code $code"
        }
        set to [expr {min($from + $sweepStep - 20e-12, [lindex $times end])}]
        set row [list $code]
        foreach clock {clkd0 clke0 clkd1 clke1} {
            set inside [lmap time [dict get $edges $clock] { expr {$time > $from + 200e-12 && $time < $to ? $time : [continue]} }]
            if {[llength $inside] == 0} {
                error "$name: no $clock edge for code $code"
            }
            lappend row [timing::circular_mean $inside $::period]
        }
        foreach net $chain {
            lappend row [timing::circular_mean [lmap time $net { expr {$time > $from && $time < $to ? $time : [continue]} }] $::period]
        }
        lappend rows $row
    }
    set crosstalk {}
    if {$window ne ""} {
        lassign $window change start from to
        set word [lindex [after_time $words $change] 0]
        if {$word eq "" || $word + $::crosstalkReference + $sweepStep > $start + 150e-12} {
            error "$name: the quiet reference of the crosstalk window would run past the neighbours' start"
        }
        set reference [expr {$word + $::crosstalkReference}]
        foreach clock {clkd0 clke0 clkd1 clke1} {
            set quiet [lmap time [dict get $edges $clock] { expr {$time >= $reference && $time < $reference + $sweepStep ? $time : [continue]} }]
            if {[llength $quiet] != round($sweepStep / $::period)} {
                error "$name: $clock has [llength $quiet] quiet edges in one word clock period"
            }
            set inside [lmap time [dict get $edges $clock] { expr {$time >= $from && $time < $to ? $time : [continue]} }]
            dict set crosstalk $clock [reference_jitter_pp $quiet $inside $::period]
        }
    }
    return [list $rows [lindex [after_time $words $::rxReset] 0] {} $crosstalk]
}

# PEAK-TO-PEAK JITTER AGAINST A REPEATED REFERENCE
# reference holds one clock's consecutive quiet edges over one repeat of its
# pattern; each edge is taken against the reference edge a whole number of
# repeats before it.
proc reference_jitter_pp {reference edges period} {
    if {![string is double -strict $period] || $period <= 0} {
        error "reference jitter: bad period '$period'"
    }
    if {[llength $reference] == 0} {
        error "reference jitter: no reference edges"
    }
    if {[llength $edges] < 8} {
        error "reference jitter: [llength $edges] edges, fewer than 8"
    }
    foreach edge [concat $reference $edges] {
        if {![string is double -strict $edge]} {
            error "reference jitter: '$edge' is not a time"
        }
    }
    set first [lindex $reference 0]
    set count [llength $reference]
    set index 0
    foreach edge $reference {
        if {abs($edge - $first - $index * $period) > $period / 4} {
            error "reference jitter: the reference edge at $edge is not [expr {$index}] periods after the first"
        }
        incr index
    }
    set residuals {}
    set last ""
    foreach edge $edges {
        if {$last ne "" && abs($edge - $last - $period) > $period / 4} {
            error "reference jitter: an edge at $edge follows the last by [expr {$edge - $last}], not one period"
        }
        set last $edge
        set index [expr {round(($edge - $first) / $period)}]
        if {$index < $count} {
            error "reference jitter: the edge at $edge falls inside the reference"
        }
        set expected [expr {[lindex $reference [expr {$index % $count}]] + ($index / $count) * $count * $period}]
        set residual [expr {$edge - $expected}]
        if {abs($residual) > $period / 4} {
            error "reference jitter: the edge at $edge lies [expr {$residual}] from its reference"
        }
        lappend residuals $residual
    }
    return [expr {[tcl::mathfunc::max {*}$residuals] - [tcl::mathfunc::min {*}$residuals]}]
}

# The first word clock edge comes from an estimate per corner. A deck whose
# code changes fall near its word clock edges is run once more with the edge
# it measured.
proc clock_sweep {firstWord} {
    global sweepDecks sweepCodes sweepVectors codeStep period
    set chunks {}
    set count [llength $sweepCodes]
    for {set chunk 0} {$chunk < $sweepDecks} {incr chunk} {
        lappend chunks [lrange $sweepCodes [expr {$count * $chunk / $sweepDecks}] [expr {$count * ($chunk + 1) / $sweepDecks - 1}]]
    }
    set estimates [lrepeat $sweepDecks $firstWord]
    set pending [lsearch -all $chunks *]
    array set found {}
    array set first {}
    set crosstalk {}
    for {set attempt 0} {$attempt < 2 && [llength $pending] > 0} {incr attempt} {
        set names {}
        set bodies {}
        set moves {}
        set windows {}
        foreach chunk $pending {
            lassign [sweep_deck [lindex $chunks $chunk] [lindex $estimates $chunk] [expr {$chunk == $sweepDecks - 1}]] body changes window
            set name sweep$chunk[expr {$attempt ? "_again" : ""}]
            lappend names $name
            lappend bodies $body\n[save_lines $name.txt $sweepVectors]
            lappend moves $changes
            lappend windows $window
        }
        spice::run_many $names $bodies
        set again {}
        foreach chunk $pending name $names changes $moves window $windows {
            lassign [sweep_rows $name [lindex $chunks $chunk] $changes $window] rows word message jitter
            if {$message eq ""} {
                set found($chunk) $rows
                if {$window ne ""} {
                    set crosstalk $jitter
                }
                set first($chunk) [expr {$word - [lindex $chunks $chunk 0] * $codeStep}]
                continue
            }
            if {$attempt > 0 || $word eq ""} {
                error $message
            }
            puts "lane: $message; running it again"
            lset estimates $chunk [expr {$word - [lindex $chunks $chunk 0] * $codeStep}]
            lappend again $chunk
        }
        set pending $again
    }
    set table {}
    for {set chunk 0} {$chunk < $sweepDecks} {incr chunk} {
        lappend table {*}$found($chunk)
    }
    set table [timing::fill_codes $table $period]
    if {[llength $table] != 64 || [lindex $table 0 0] != 0} {
        error "the clock sweep covers codes [lindex $table 0 0] to [lindex $table end 0], not 0 to 63"
    }
    if {[dict size $crosstalk] != 4} {
        error "the clock sweep gave no crosstalk window"
    }
    return [list $table $first(0) $crosstalk]
}

# THE WHOLE LANE
# Words are read from the word clock edge 1.5 ns after the first, the first
# whose bits were all sampled after bit 0 reached the slicers.
# The serialiser's input register holds each word one word clock longer
# than the launch, so bit 0 reaches the slicers that much later.
set registerWord 500e-12
set skipTime [expr {1.0e-9 + $registerWord}]
set compareWords 17

proc whole_lane {code trims path firstWord} {
    global folder vdd ui skipTime compareWords
    set launch [dict get $path launch]
    set delay [dict get $path launch_delay]
    set stop [expr {$firstWord + $code * $::codeStep + $skipTime + ($compareWords - 1) * 500e-12 + 400e-12}]
    set count [expr {int(ceil(($stop - $launch) / 500e-12)) + 1}]
    set bits [prbs::sequence 7 [expr {8 * $count}]]
    set words {}
    set changes {}
    # one idle word ahead, so the first delayed edge after launch sends word zero
    lappend words {0 0 0 0 0 0 0 0}
    lappend changes 0
    for {set word 0} {$word < $count} {incr word} {
        lappend words [lrange $bits [expr {8 * $word}] [expr {8 * $word + 7}]]
        lappend changes [expr {$launch + $delay - 250e-12 + $word * 500e-12}]
    }
    set aggressorBits [expr {int($stop / $ui) + 4}]
    set vectors [concat [outputs] {v(ck2) v(xlane.xrx.sin) v(vref) v(xlane.xtx.ser) v(aggr1) v(aggr3) v(xlane.clkd0) v(xlane.clkd1) v(xlane.clke0) v(xlane.clke1) v(ck2tx)} \
        [lmap bit {0 1 2 3 4 5 6 7} { string cat "v(wb" $bit ")" }] \
        [lmap group $::groups { string cat "i(v_" $group ")" }]]
    set body [join [list [common_sources] [code_sources $code] [trim_sources $trims] \
        [word_sources $words $changes wd] [launch_clock $delay] [launch_register] \
        [aggressor_sources [expr {$launch + 20e-12}] $aggressorBits] \
        [clock_neighbour_sources [expr {$launch + 20e-12}] $aggressorBits] \
        [static_line cal cal 0] [rx_reset] [pieq_param] \
        [lane_instance] ".tran 2p [format %.4e $stop] uic" \
        [save_lines lane.txt $vectors]] \n]
    set before $spice::cpu
    spice::run lane $body
    set seconds [expr {$spice::cpu - $before}]
    return [dict create bits $bits aggr1 [prbs::sequence 9 $aggressorBits] aggr3 [prbs::sequence 11 $aggressorBits] \
        data [wave::read [file join $folder lane.txt]] cpu $seconds simulated [expr {$stop / $ui}]]
}

# RECEIVED WORDS
# Each word clock edge presents four D0 bits and four D1 bits, oldest first;
# D0 samples ahead of D1, so they interleave D0, D1, D0, ...
proc received {data from count} {
    global vdd
    set times [dict get $data time]
    set edges [lrange [after_time [wave::crossings $times [dict get $data v(ck2)] [expr {$vdd / 2}] rise] $from] 0 [expr {$count - 1}]]
    if {[llength $edges] < $count || [lindex $edges end] + 260e-12 > [lindex $times end]} {
        error "the lane deck holds [llength $edges] of the $count words wanted"
    }
    set stream {}
    set late 0
    set early 0
    foreach edge $edges {
        set at [expr {$edge + 250e-12}]
        set word {}
        for {set n 0} {$n < 24} {incr n} {
            lappend word [expr {[wave::at $times [dict get $data v(out$n)] $at] > $vdd / 2}]
        }
        foreach k {0 1 2 3} {
            lappend stream [lindex $word $k] [lindex $word [expr {$k + 4}]]
        }
        incr late [expr {[tcl::mathop::+ {*}[lrange $word 8 11]] + [tcl::mathop::+ {*}[lrange $word 16 19]]}]
        incr early [expr {[tcl::mathop::+ {*}[lrange $word 12 15]] + [tcl::mathop::+ {*}[lrange $word 20 23]]}]
    }
    return [dict create stream $stream late $late early $early edges $edges]
}

# CHARACTERISATION
# Everything the model reads, measured at this corner, into the run folder.
proc characterise {} {
    global folder vdd env thresholdCodes wordEstimates ui
    set before $spice::cpu

    lassign [driver_impedance] up down
    report txdrv_rout_up_ohm $up
    report txdrv_rout_down_ohm $down
    lassign [driver_edge] rise fall
    report txdrv_rise_ps [expr {$rise * 1e12}]
    report txdrv_fall_ps [expr {$fall * 1e12}]

    set path [data_path]
    report data_delay_ps [expr {[dict get $path delay] * 1e12}]
    report tx_skew_ps [expr {[dict get $path skew] * 1e12}]

    set aperture [sampling_offset]
    report sampling_offset_ps [expr {$aperture * 1e12}]

    lassign [slicer_thresholds $thresholdCodes] thresholds below
    dict for {code level} $thresholds {
        report slicer_threshold_code${code}_mv $level
    }

    set corner $env(SIGNOFF_CORNER)
    if {![dict exists $wordEstimates $corner]} {
        error "no word clock estimate for corner '$corner'"
    }
    lassign [clock_sweep [dict get $wordEstimates $corner]] table firstWord crosstalk
    report first_word_ps [expr {$firstWord * 1e12}]
    dict for {clock jitter} $crosstalk {
        report clock_xtalk_${clock}_pp_ps [expr {$jitter * 1e12}]
    }
    set crosstalkPeak [expr {[tcl::mathfunc::max {*}[dict values $crosstalk]] * 1e12}]
    report clock_xtalk_pp_ps $crosstalkPeak
    set delays [timing::absolute_delays $table $::reference $::period]
    set handle [open [file join $folder clock_delays.csv] w]
    puts $handle "code,d0_ps,e0_ps,d1_ps,e1_ps"
    foreach row $delays {
        puts $handle [join [concat [lindex $row 0] [lmap value [lrange $row 1 end] { format %.2f [expr {$value * 1e12}] }]] ,]
    }
    close $handle
    report clock_delay_code0_ps [expr {[lindex $delays 0 1] * 1e12}]
    report clock_delay_code63_ps [expr {[lindex $delays end 1] * 1e12}]

    json::write [file join $folder characterisation.json] [list \
        corner string $corner process string $env(SIGNOFF_PROCESS) \
        vdd number $vdd temp number $env(SIGNOFF_TEMP) \
        rscale number $env(SIGNOFF_RSCALE) cscale number $env(SIGNOFF_CSCALE) cwire number $env(SIGNOFF_CWIRE) \
        ui_ps number [expr {$ui * 1e12}] \
        data_delay_ps number [expr {[dict get $path delay] * 1e12}] \
        tx_skew_ps number [expr {[dict get $path skew] * 1e12}] \
        sampling_offset_ps number [expr {$aperture * 1e12}] \
        driver_rout_up_ohm number $up driver_rout_down_ohm number $down \
        driver_edge_ps number [expr {($rise + $fall) / 2 * 1e12}] \
        vref_v number [dict get $path vref] \
        slicer_threshold_mv table $thresholds \
        slicer_threshold_below_mv table $below \
        slicer_noise_mv number $::slicerNoise \
        slicer_noise_note string $::slicerNoiseNote \
        clock_xtalk_pp_ps number $crosstalkPeak]

    report characterisation_cpu_min [expr {($spice::cpu - $before) / 60}]
    write_cpu [file join $folder characterisation_cpu.csv]
    return [dict create path $path table $table aperture $aperture word $firstWord]
}

# CPU BY DECK
# Seconds of each deck's own ngspice runs, summed over its reruns, with the
# group the deck belongs to.
set cpuGroups {driver_* driver datapath* {data path} aperture* aperture threshold* thresholds sweep* sweep}

proc write_cpu {path} {
    set handle [open $path w]
    puts $handle "deck,group,cpu_s"
    dict for {name seconds} $spice::decks {
        set group other
        foreach {pattern label} $::cpuGroups {
            if {[string match $pattern $name]} {
                set group $label
                break
            }
        }
        puts $handle "$name,$group,[format %.2f $seconds]"
    }
    close $handle
}

# The slicer's input-referred noise is not simulated, so the model takes a
# stated estimate.
set slicerNoise 1.0
set slicerNoiseNote "estimate, not simulated: 1 mV rms input-referred for the StrongARM slicer with a 16-fin slvt pair"

# LANE RUN AND ITS FIGURES
proc lane_run {code trims characterised} {
    set run [whole_lane $code $trims [dict get $characterised path] [dict get $characterised word]]
    report cpu_s_per_bit [expr {[dict get $run cpu] / [dict get $run simulated]}]
    lane_figures $code $trims $characterised $run
}

proc lane_figures {code trims characterised run} {
    global vdd ui folder groups compareWords rate skipTime
    set path [dict get $characterised path]
    set table [dict get $characterised table]
    set aperture [dict get $characterised aperture]
    set data [dict get $run data]
    set bits [dict get $run bits]
    set times [dict get $data time]

    set words [after_time [wave::crossings $times [dict get $data v(ck2)] [expr {$vdd / 2}] rise] $::rxReset]
    if {[llength $words] == 0} {
        error "the receive word clock never ran in the lane deck"
    }
    set received [received $data [expr {[lindex $words 0] + $skipTime - 250e-12}] $compareWords]
    set stream [dict get $received stream]
    set wanted [llength $stream]
    set result [measure::compare_bits $bits $stream]
    set first [dict get $result offset]
    report errors [dict get $result errors] %d
    report bits [dict get $result bits] %d
    report vote_balance [expr {[dict get $received late] - [dict get $received early]}] %d

    # TRANSMIT LAUNCH
    # Every change of the eight word lines against the ck2tx rising edge
    # before it, so the rows carry a word launched as late as the SDC allows.
    set ck2tx [after_time [wave::crossings $times [dict get $data v(ck2tx)] [expr {$vdd / 2}] rise] [expr {[dict get $path launch] - 100e-12}]]
    set offsets {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set changes [after_time [wave::crossings $times [dict get $data v(wb$bit)] [expr {$vdd / 2}] both] [lindex $ck2tx 0]]
        lappend offsets {*}[window::after_edges $ck2tx $changes 500e-12]
    }
    if {[llength $offsets] < 32} {
        error "only [llength $offsets] word line changes in the lane deck"
    }
    report tx_launch_delay_ps [expr {[dict get $path launch_delay] * 1e12}]
    report tx_launch_earliest_ps [expr {[tcl::mathfunc::min {*}$offsets] * 1e12}]
    report tx_launch_latest_ps [expr {[tcl::mathfunc::max {*}$offsets] * 1e12}]
    report tx_launch_over_budget_ps [expr {([tcl::mathfunc::min {*}$offsets] - $::latestLaunch) * 1e12}]

    # EYE OVER THE COMPARED BITS
    # Bit 0 is found at the slicer input and at each driver input, so the eye
    # covers exactly the bits compared, whatever the receive latency. The
    # records start 0.6 ns after the launch edge and the input register's
    # word, by when bit 0 has reached the slicer input.
    set from [expr {[dict get $path launch] + 0.6e-9 + $::registerWord}]
    set vref [wave::at $times [dict get $data v(vref)] [lindex $words 0]]
    set sin [window $data v(xlane.xrx.sin) $from]
    set sinStart [measure::first_bit_time {*}$sin $vref $ui $bits]
    set victimStart [measure::first_bit_time {*}[window $data v(xlane.xtx.ser) $from] [expr {$vdd / 2}] $ui $bits]
    set aggressorStart [measure::first_bit_time {*}[window $data v(aggr1) $from] [expr {$vdd / 2}] $ui [dict get $run aggr1]]
    set otherStart [measure::first_bit_time {*}[window $data v(aggr3) $from] [expr {$vdd / 2}] $ui [dict get $run aggr3]]
    if {abs($otherStart - $aggressorStart) > 2e-12} {
        error "the neighbours start [format %.1f [expr {($otherStart - $aggressorStart) * 1e12}]] ps apart"
    }
    # The compared bits can begin less than half a UI after the record does
    # (bit 1 at ss with code 42), so the eye reads from a UI ahead of them.
    set compared [lrange $bits $first [expr {$first + $wanted - 1}]]
    set eyeStart [expr {$sinStart + $first * $ui}]
    set eyeRecord [window $data v(xlane.xrx.sin) [expr {min($from, $eyeStart - $ui)}]]
    set eye [measure::eye_at {*}$eyeRecord $ui $vref $compared $eyeStart]
    report eye_height_mv [expr {[dict get $eye height] * 1000}]
    report eye_width_ui [dict get $eye width]

    # SAMPLING PLACEMENT
    set spanFrom [expr {$sinStart + $first * $ui}]
    set spanTo [expr {$spanFrom + $wanted * $ui}]
    set offsets {}
    foreach clock {clkd0 clkd1} name {d0 d1} {
        set edges [wave::crossings $times [dict get $data v(xlane.$clock)] [expr {$vdd / 2}] rise]
        set instants [lmap time $edges { expr {$time + $aperture >= $spanFrom && $time + $aperture < $spanTo ? $time + $aperture : [continue]} }]
        set offset [measure::sample_offset $instants [dict get $eye centre] $ui]
        report sample_offset_${name}_ui $offset
        lappend offsets $offset
    }
    report sample_offset_ui [measure::worst {*}$offsets]

    # EDGE CLOCKS ON THE CROSSINGS
    # The code at which the edge slicers would sample the median crossing of
    # the compared bits, against the code the lane runs at.
    set crossings [lmap time [wave::crossings {*}$eyeRecord $vref both] { expr {$time >= $spanFrom && $time < $spanTo ? $time : [continue]} }]
    set instants {}
    foreach clock {clke0 clke1} {
        foreach time [wave::crossings $times [dict get $data v(xlane.$clock)] [expr {$vdd / 2}] rise] {
            set instant [expr {$time + $aperture}]
            if {$instant >= $spanFrom - $ui && $instant < $spanTo + $ui} {
                lappend instants $instant
            }
        }
    }
    set edgeOffset [measure::edge_offset $crossings $instants $ui]
    set edgeCode [timing::place_edge_code $table $code $edgeOffset $ui]
    report edge_offset_ps [expr {$edgeOffset * 1e12}]
    report edge_code $edgeCode %d
    report edge_offset_codes [measure::code_offset $code $edgeCode] %d

    lassign [timing::place_code $table [expr {[dict get $path phase] - $aperture}] $ui] placed
    report code $code %d
    foreach slicer {d0 e0 d1 e1} trim $trims {
        report trim_$slicer $trim %d
    }
    report code_offset [measure::code_offset $code $placed] %d

    set energy 0.0
    set energyFrom [lindex [dict get $received edges] 0]
    set energyTo [lindex [dict get $received edges] end]
    foreach group {vdd_ser vdd_drv vdd_rx vdd_pi vdd_ckbuf vdd_ckdrv vdd_ckrx} {
        set share [expr {$group in {vdd_ckdrv vdd_ckrx} ? 1.0 / 16 : 1.0}]
        set part [measure::energy_pj_bit $times [dict get $data i(v_$group)] $vdd $energyFrom $energyTo $rate]
        report energy_${group}_pj_bit [expr {$part * $share}]
        set energy [expr {$energy + $part * $share}]
    }
    report energy_pj_bit $energy

    json::write [file join $folder lane_run.json] [list \
        victim_bits integers $bits aggr1_bits integers [dict get $run aggr1] aggr3_bits integers [dict get $run aggr3] \
        victim_first_bit_ps number [expr {$victimStart * 1e12}] \
        aggr_first_bit_ps number [expr {$aggressorStart * 1e12}] \
        sin_first_bit_ps number [expr {$sinStart * 1e12}] \
        compared_first_bit integer $first compared_bits integer $wanted \
        eye_height_mv number [expr {[dict get $eye height] * 1000}] eye_width_ui number [dict get $eye width] \
        code integer $code trims integers $trims]
}

# Times and values of one vector from a given time on.
proc window {data vector from} {
    set times [dict get $data time]
    set index [lsearch -sorted -real -bisect $times $from]
    incr index
    return [list [lrange $times $index end] [lrange [dict get $data $vector] $index end]]
}

# PYTHON STEPS
# Each runs from the project root; a non-zero exit fails the bench with the
# step's own last line.
proc python {args} {
    if {[catch {exec python3 {*}$args 2>@1} output]} {
        set lines [lmap line [split [string trim $output] \n] {
            expr {$line eq "child process exited abnormally" ? [continue] : $line}
        }]
        error "python3 [join $args { }] failed: [lindex $lines end]"
    }
    return $output
}

# Prints every name = number line of a step's output as the bench's own;
# each of the names given must be among them.
proc pass_figures {output names} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            puts "$name = $value"
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no $name in the model's output"
        }
    }
}

proc trained {folder} {
    set text [python -c {import json, sys
data = json.load(open(sys.argv[1]))
print(data["code"], *data["trims"], data["state"])} [file join $folder trained.json]]
    set fields [split [string trim $text]]
    if {[llength $fields] != 6} {
        error "trained.json holds '$text', not a code, four trims and a state"
    }
    lassign $fields code d0 e0 d1 e1 state
    code::lines $code
    set trims [list $d0 $e0 $d1 $e1]
    trim_sources $trims
    return [list $code $trims $state]
}

# MODES
# model: characterise and run the link model on it.
# lane: the same, then train the RTL on the model, run the transistor lane at
# the code and trims it found and compare the model's eye with it.
# placed: characterise, run the transistor lane at the code placed from the
# measured delays with every trim at 32 and compare the model's eye with it.
proc main {mode} {
    global folder ui
    if {$mode ni {model lane placed}} {
        error "usage: tclsh benches/lane.tcl model|lane|placed"
    }
    set characterised [characterise]
    set aperture [dict get $characterised aperture]
    set path [dict get $characterised path]

    # A slicer samples its aperture's worth after its clock edge, so the edge
    # aims that much ahead of the eye centre.
    lassign [timing::place_code [dict get $characterised table] [expr {[dict get $path phase] - $aperture}] $ui] code miss
    report code_placed $code %d
    report placement_error_ps [expr {$miss * 1e12}]
    python -m model.build $folder
    if {$mode eq "placed"} {
        lane_run $code {32 32 32 32} $characterised
        pass_figures [python -m model.eye $folder] {model_eye_height_mv model_eye_err_pct}
        return
    }
    if {$mode eq "model"} {
        pass_figures [python -m model.report $folder] {timing_margin_ui lock_cycles dither_ratio}
        return
    }
    # cocotb's log goes to the run folder; only the trainer's summary is shown
    if {[catch {python benches/logic/train.py $folder} output]} {
        set trained [file join $folder trained.json]
        if {[file exists $trained]} {
            append output "; trained.json lists: " [python -c {import json, sys
print("; ".join(json.load(open(sys.argv[1])).get("problems", [])))} $trained]
        }
        error $output
    }
    set handle [open [file join $folder train.log] w]
    puts $handle $output
    close $handle
    puts [lindex [split [string trim $output] \n] end]
    lassign [trained $folder] code trims state
    if {$state ne "READY"} {
        error "the trained lane ended in $state, not READY"
    }
    lane_run $code $trims $characterised
    pass_figures [python -m model.eye $folder] {model_eye_height_mv model_eye_err_pct}
    pass_figures [python -m model.ibis_eye $folder] {ibis_eye_height_mv ibis_eye_err_pct}
    pass_figures [python -m model.ami_eye $folder] {ami_eye_height_mv ami_eye_err_pct}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main [lindex $argv 0]} message]} {
        fail $message
    }
}
