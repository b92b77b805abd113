set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {wave prbs measure spice code timing} {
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
set spice::includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
    [file join $root build channel trace3.sp] \
    [file join $root spice tx.sp] [file join $root spice rx.sp] \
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

proc supplies {} {
    set lines {}
    foreach group $::groups {
        lappend lines "v_$group $group 0 {vdd}"
    }
    return [join $lines \n]
}

proc clock_source {name node start} {
    set high [expr {$::period / 2 - $::edge}]
    return "v_$name ${node}_src 0 pulse(0 {vdd} [format %.4e $start] $::edge $::edge [format %.4e $high] $::period)\nr_$name ${node}_src $node 50"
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
    lappend ports aggr1 aggr3 cki ckq vref cal rst_rx
    for {set n 0} {$n < 16} {incr n} { lappend ports therm$n }
    lappend ports sign0 sign1 {*}[trim_names]
    for {set n 0} {$n < 24} {incr n} { lappend ports out$n }
    lappend ports ck2 ck2tx {*}$::groups 0
    return "xlane [join $ports { }] lane"
}

proc common_sources {} {
    global vdd clockStart
    set lines [list [supplies]]
    lappend lines [clock_source ck8 ck8 $clockStart] [clock_source_inverted ck8b ck8b $clockStart]
    lappend lines [clock_source cki cki $clockStart]
    lappend lines [clock_source ckq ckq [expr {$clockStart + $::period / 4}]]
    lappend lines "v_vref vref_src 0 {vdd/2}\nr_vref vref_src vref 1k\nc_vref vref 0 {1p*cscale}"
    lappend lines "v_rsttx rst_tx_src 0 pwl(0 {vdd} 300p {vdd} 310p 0)\nr_rsttx rst_tx_src rst_tx 1k"
    return [join $lines \n]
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

proc word_sources {words changes} {
    # The launch flops give QN, so each line carries the complement.
    set lines {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set values {}
        foreach word $words {
            lappend values [expr {[lindex $word $bit] ? 0 : "\{vdd\}"}]
        }
        lappend lines "v_wb$bit wb${bit}_src 0 [spice::pwl_steps $changes $values 10e-12]\nr_wb$bit wb${bit}_src wb$bit 1k"
    }
    return [join $lines \n]
}

proc aggressor_sources {start count} {
    set lines {}
    foreach {name order} {aggr1 9 aggr3 11} {
        set bits [prbs::sequence $order $count]
        lappend lines "v_$name ${name}_src 0 [spice::pwl_bits $bits $start $::ui 10e-12 {{vdd}}]\nr_$name ${name}_src $name 50"
    }
    return [join $lines \n]
}

proc save_lines {file vectors} {
    return ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nrun\nrusage time\nwrdata [file join $::folder $file] [join $vectors { }]\n.endc"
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
proc sampling_offset {} {
    global vdd folder
    set clock 100e-12
    set results {}
    foreach {name low high} {rise -0.05 0.05 fall 0.05 -0.05} {
        set early -30e-12
        set late 40e-12
        for {set step 0} {$step < 9} {incr step} {
            set middle [expr {($early + $late) / 2}]
            set at [expr {$clock + 5e-12 + $middle}]
            set body "v_supply vdd_rx 0 {vdd}
v_ref vref 0 {vdd/2}
v_in sin_src 0 pwl(0 {vdd/2+$low} [format %.4e [expr {$at - 2.5e-12}]] {vdd/2+$low} [format %.4e [expr {$at + 2.5e-12}]] {vdd/2+$high})
r_in sin_src sin 50
v_ck ck_src 0 pulse(0 {vdd} [format %.4e $clock] 10p 10p 52.5p 125p)
r_ck ck_src ck 100
xs sin vref ck vdd_rx 0 0 0 0 0 q qb vdd_rx 0 slicer
c_q q 0 3f
c_qb qb 0 3f
.tran 1p 180p uic
.control
run
meas tran decision find v(q) at=175p
.endc"
            set log [spice::run aperture_$name $body]
            if {![regexp {decision\s*=\s*(\S+)} $log -> level]} {
                error "no decision in aperture_$name.log"
            }
            # a step that arrived in time decides for its new level
            set reached [expr {($level > $vdd / 2) == ($high > 0)}]
            if {$reached} { set early $middle } else { set late $middle }
        }
        lappend results [expr {($early + $late) / 2}]
    }
    return [expr {([lindex $results 0] + [lindex $results 1]) / 2}]
}

proc after_time {times start} {
    return [lmap time $times { expr {$time > $start ? $time : [continue]} }]
}

# DATA PATH
# A constant word needs no timing against the launch clock. Its eight-bit
# pattern gives the launch clock's phase, the crossing phase at the slicer
# input and the absolute delay from the bench clock edge to that crossing.
proc data_path {} {
    global vdd ui reference folder
    set constant {1 1 0 1 0 0 1 0}
    set body [join [list [common_sources] [code_sources 0] [trim_sources {32 32 32 32}] \
        [word_sources [list $constant] {0}] \
        [static_line aggr1 aggr1 0] [static_line aggr3 aggr3 0] [static_line cal cal 0] \
        "v_rstrx rst_rx_src 0 pwl(0 {vdd} 1.2n {vdd} 1.21n 0)\nr_rstrx rst_rx_src rst_rx 1k" \
        [lane_instance] ".tran 2p 3n uic" \
        [save_lines datapath.txt {v(ck2tx) v(ck2) v(xlane.xtx.ser) v(xlane.xrx.sin) v(vref)}]] \n]
    spice::run datapath $body
    set data [wave::read [file join $folder datapath.txt]]
    set times [dict get $data time]

    set launches [after_time [wave::crossings $times [dict get $data v(ck2tx)] [expr {$vdd / 2}] rise] 0.5e-9]
    set words [after_time [wave::crossings $times [dict get $data v(ck2)] [expr {$vdd / 2}] rise] 1.5e-9]
    if {[llength $launches] < 3 || [llength $words] < 3} {
        error "the dividers gave [llength $launches] launch and [llength $words] word edges"
    }
    set vref [wave::at $times [dict get $data v(vref)] 2.5e-9]
    set crossings [after_time [wave::crossings $times [dict get $data v(xlane.xrx.sin)] $vref both] 1.6e-9]
    set launched [after_time [wave::crossings $times [dict get $data v(xlane.xtx.ser)] [expr {$vdd / 2}] both] 1.6e-9]
    if {[llength $crossings] < 6} {
        error "only [llength $crossings] data crossings reached the slicer input"
    }

    # The serialiser's output moves within a UI of the clock edge; the trace
    # adds the lag at which the two crossing lists line up.
    set lag [timing::pair_lag $launched $crossings]
    set delay [expr {[timing::wrap [expr {[timing::circular_mean $launched $ui] - $reference}] $ui] + $lag}]
    return [dict create launch [lindex $launches 0] word [lindex $words 0] \
        phase [timing::circular_mean $crossings $ui] delay $delay vref $vref]
}

# CLOCK PATH AT EVERY CODE
# The interpolator retimes its code on the rising word clock edge, so each
# code moves half-way between edges, as the logic would move it. The word
# clock follows the interpolator by about one step a code, so its edges are
# predicted from the code-0 run; a change found near an edge fails the bench.
# The pad sits 60 mV above vref, because a slicer whose input rests exactly
# on its reference resolves slowly and costs the simulator many steps. Edge
# times are set by the step control rather than by reltol, so the sweep runs
# at a looser reltol to save time.
set sweepStart 1.8e-9
set sweepStep 500e-12
set codeStep [expr {125e-12 / 64}]

proc sweep_deck {codes firstWord} {
    global sweepStart sweepStep codeStep
    set base [expr {$firstWord + [lindex $codes 0] * $codeStep}]
    set first [expr {$base + ceil(($sweepStart - $base) / $sweepStep) * $sweepStep - $sweepStep / 2}]
    set changes {}
    set values {}
    set index 0
    foreach code $codes {
        lappend changes [expr {$index == 0 ? 0 : $first + $index * $sweepStep + ($code - [lindex $codes 0]) * $codeStep}]
        lappend values [code::lines $code]
        incr index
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
    set ports [concat cki ckq $names sign0 sign1]
    set rxports [concat {pad vref cal clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 rst_rx} [trim_names]]
    for {set n 0} {$n < 24} {incr n} { lappend rxports out$n }
    set stop [expr {[lindex $changes end] + $sweepStep + 300e-12}]
    set body [join [list [supplies] \
        [clock_source cki cki $::clockStart] [clock_source ckq ckq [expr {$::clockStart + $::period / 4}]] \
        "v_vref vref_src 0 {vdd/2}\nr_vref vref_src vref 1k\nc_vref vref 0 {1p*cscale}" \
        "v_pad pad_src 0 {vdd/2+0.06}\nr_pad pad_src pad 45" [static_line cal cal 0] \
        "v_rstrx rst_rx_src 0 pwl(0 {vdd} 1.2n {vdd} 1.21n 0)\nr_rstrx rst_rx_src rst_rx 1k" \
        [join $lines \n] \
        [trim_sources {32 32 32 32}] \
        "xck [join $ports { }] ck2 clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 vdd_ckdrv vdd_ckrx vdd_pi vdd_ckbuf 0 ckpath" \
        "xrx [join $rxports { }] ck2 vdd_rx 0 rx" \
        ".options reltol=3e-3" ".tran 2p [format %.4e $stop] uic"] \n]
    return [list $body [lrange $changes 1 end]]
}

proc clock_sweep {firstWord} {
    global folder vdd sweepStep
    set names {}
    set bodies {}
    set moves {}
    for {set chunk 0} {$chunk < 4} {incr chunk} {
        set codes {}
        for {set code [expr {16 * $chunk}]} {$code < 16 * $chunk + 16} {incr code} { lappend codes $code }
        lassign [sweep_deck $codes $firstWord] body changes
        append body \n[save_lines sweep$chunk.txt {v(ck2) v(clkd0) v(clke0) v(clkd1) v(clke1) v(xck.i)}]
        lappend names sweep$chunk
        lappend bodies $body
        lappend moves $changes
    }
    spice::run_many $names $bodies

    set table {}
    foreach name $names changes $moves chunk {0 1 2 3} {
        set data [wave::read [file join $folder $name.txt]]
        set times [dict get $data time]
        set words [wave::crossings $times [dict get $data v(ck2)] [expr {$vdd / 2}] rise]
        foreach change $changes {
            foreach word $words {
                if {abs($word - $change) < 60e-12} {
                    error "$name: a code change at [format %.1f [expr {$change * 1e12}]] ps falls within 60 ps of a word clock edge"
                }
            }
        }
        set edges {}
        foreach clock {clkd0 clke0 clkd1 clke1} {
            dict set edges $clock [wave::crossings $times [dict get $data v($clock)] [expr {$vdd / 2}] rise]
        }
        set inputs [wave::crossings $times [dict get $data v(xck.i)] [expr {$vdd / 2}] rise]
        # the first code holds from the start; it is read before the first change
        set starts [concat [expr {[lindex $changes 0] - 500e-12}] $changes]
        set index 0
        foreach change $starts next [concat $changes [expr {[lindex $changes end] + 500e-12}]] {
            set code [expr {16 * $chunk + $index}]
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
            lappend row [timing::circular_mean [lmap time $inputs { expr {$time > $from && $time < $to ? $time : [continue]} }] $::period]
            lappend table $row
            incr index
        }
    }
    return $table
}

# THE WHOLE LANE
# Words are read from one nanosecond after the first word clock edge, by
# when the deserialiser holds only bits that crossed the channel.
set skipTime 1.0e-9
set compareWords 17

proc whole_lane {code trims launch firstWord} {
    global folder vdd ui skipTime compareWords
    set stop [expr {$firstWord + $skipTime + ($compareWords + 1) * 500e-12 + 400e-12}]
    set count [expr {int(ceil(($stop - $launch) / 500e-12)) + 1}]
    set bits [prbs::sequence 7 [expr {8 * $count}]]
    set words {}
    set changes {}
    # one idle word ahead, so the first launch edge sends word zero
    lappend words {0 0 0 0 0 0 0 0}
    lappend changes 0
    for {set word 0} {$word < $count} {incr word} {
        lappend words [lrange $bits [expr {8 * $word}] [expr {8 * $word + 7}]]
        lappend changes [expr {$launch - 250e-12 + $word * 500e-12}]
    }
    set vectors [concat [outputs] {v(ck2) v(xlane.xrx.sin) v(vref)} \
        [lmap group $::groups { string cat "i(v_" $group ")" }]]
    set body [join [list [common_sources] [code_sources $code] [trim_sources $trims] \
        [word_sources $words $changes] \
        [aggressor_sources [expr {$launch + 20e-12}] [expr {int($stop / $ui) + 4}]] \
        [static_line cal cal 0] \
        "v_rstrx rst_rx_src 0 pwl(0 {vdd} 1.2n {vdd} 1.21n 0)\nr_rstrx rst_rx_src rst_rx 1k" \
        [lane_instance] ".tran 2p [format %.4e $stop] uic" \
        [save_lines lane.txt $vectors]] \n]
    set log [spice::run lane $body]
    if {[regexp {Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        report cpu_s_per_bit [expr {$seconds / ($stop / $ui)}]
    }
    return [list $bits [wave::read [file join $folder lane.txt]]]
}

# RECEIVED WORDS
# Each word clock edge presents four D0 bits and four D1 bits, oldest first;
# D0 samples ahead of D1, so they interleave D0, D1, D0, ...
proc received {data from} {
    global vdd
    set times [dict get $data time]
    set edges [after_time [wave::crossings $times [dict get $data v(ck2)] [expr {$vdd / 2}] rise] $from]
    set stream {}
    set late 0
    set early 0
    set spans {}
    foreach edge [lrange $edges 0 end-1] {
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
        lappend spans $edge
    }
    return [dict create stream $stream late $late early $early edges $spans]
}

proc main {} {
    global vdd ui folder groups compareWords rate

    lassign [driver_impedance] up down
    report txdrv_rout_up_ohm $up
    report txdrv_rout_down_ohm $down

    set path [data_path]
    report data_delay_ps [expr {[dict get $path delay] * 1e12}]

    set table [clock_sweep [dict get $path word]]
    set delays [timing::absolute_delays $table $::reference $::period]
    set handle [open [file join $folder clock_delays.csv] w]
    puts $handle "code,d0_ps,e0_ps,d1_ps,e1_ps"
    foreach row $delays {
        puts $handle [join [concat [lindex $row 0] [lmap value [lrange $row 1 end] { format %.2f [expr {$value * 1e12}] }]] ,]
    }
    close $handle
    report clock_delay_code0_ps [expr {[lindex $delays 0 1] * 1e12}]
    report clock_delay_code63_ps [expr {[lindex $delays end 1] * 1e12}]

    set aperture [sampling_offset]
    report sampling_offset_ps [expr {$aperture * 1e12}]

    # A slicer samples its aperture's worth after its clock edge, so the edge
    # aims that much ahead of the eye centre.
    lassign [timing::place_code $table [expr {[dict get $path phase] - $aperture}] $ui] code miss
    report code $code %d
    report placement_error_ps [expr {$miss * 1e12}]

    lassign [whole_lane $code {32 32 32 32} [dict get $path launch] [dict get $path word]] bits data
    set words [received $data [expr {[dict get $path word] + $::skipTime}]]
    set stream [dict get $words stream]
    set wanted [expr {8 * $compareWords}]
    if {[llength $stream] < $wanted} {
        error "only [llength $stream] bits came out of the deserialiser, not $wanted"
    }
    set stream [lrange $stream 0 [expr {$wanted - 1}]]
    set result [measure::compare_bits $bits $stream]
    report errors [dict get $result errors] %d
    report bits [dict get $result bits] %d
    report vote_balance [expr {[dict get $words late] - [dict get $words early]}] %d

    set times [dict get $data time]
    set from [lindex [dict get $words edges] 0]
    set to [expr {$from + $compareWords * 500e-12}]
    set inside [lmap time $times value [dict get $data v(xlane.xrx.sin)] { expr {$time >= $from - 200e-12 && $time <= $to ? [list $time $value] : [continue]} }]
    set eye [measure::eye [lmap pair $inside { lindex $pair 0 }] [lmap pair $inside { lindex $pair 1 }] \
        $ui [wave::at $times [dict get $data v(vref)] $from] $bits]
    report eye_height_mv [expr {[dict get $eye height] * 1000}]
    report eye_width_ui [dict get $eye width]

    set energy 0.0
    foreach group {vdd_ser vdd_drv vdd_rx vdd_pi vdd_ckbuf vdd_ckdrv vdd_ckrx} {
        set share [expr {$group in {vdd_ckdrv vdd_ckrx} ? 1.0 / 16 : 1.0}]
        set part [measure::energy_pj_bit $times [dict get $data i(v_$group)] $vdd $from $to $rate]
        report energy_${group}_pj_bit [expr {$part * $share}]
        set energy [expr {$energy + $part * $share}]
    }
    report energy_pj_bit $energy
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        fail $message
    }
}
