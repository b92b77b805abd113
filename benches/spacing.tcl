set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib mismatch.tcl]
source [file join $root benches lib interp_measure.tcl]
source [file join $root benches lib code.tcl]
source [file join $root benches lib spacing.tcl]

proc fail {message} {
    regsub {^spacing: } $message {} message
    puts stderr "spacing: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_SIGVT SIGNOFF_CORNER SIGNOFF_PROCESS} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set directory $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set sigvt $env(SIGNOFF_SIGVT)
set corner $env(SIGNOFF_CORNER)
set spice::folder $directory
set spice::includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
set spice::limit 2

# SETTINGS
set seed_base 5300              ;# sample k, cell c draws its shifts from seed_base + 8 k + c
set sample_count 16
set codes {15 16 40 56}         ;# both sides of the 15 to 16 boundary, then mid-quadrant codes of quadrants 2 and 3
set budget_file [file join $root model params interp_spacing.json]

# TIMING, ps
set period 125.0
set clock_edge 8.0
set clock_delay 20.0
set retime_start 20.0           ;# one ck2 pulse takes the static code into pi
set retime_high 60.0
set settle 850.0                ;# ckbuf's coupling capacitors settle with a 150 ps time constant
set window_cycles 1
set stop [expr {$settle + ($window_cycles + 1) * $period + 5.0}]

# A deck that stops with a timestep too small runs again at the second
# ceiling. At ff most decks stopped so at a 3 or 4 ps ceiling, as the interp
# bench's did, so the fast process starts at 2 ps.
set step_limits [expr {$env(SIGNOFF_PROCESS) eq "ff" ? {2.0 1.0} : {4.0 2.0}}]
set nominal_de [expr {$period / 4}]
set nominal_dd [expr {$period / 2}]

# CELL TEXT
set handle [open $env(SIGNOFF_NETLIST)]
set netlist [read $handle]
close $handle

# The distribution's last stage: the wire into the far half-pitch
# repeaters, the repeaters, the wire to tap 15, the cross-coupling and the
# tap buffers. The bench sources stand in for the repeater before it.
if {[catch {spacing::last_stage $netlist ckdist {tap15 tap15b} {b_right_drive\[6\] a_right_drive\[6\]} {vdd vss} ckdist_last} last_stage]} {
    fail $last_stage
}

# SEEDED COPIES
# Both distributions, pibias, pi and ckbuf each draw their own shifts.
proc seeded_cells {k} {
    global netlist last_stage seed_base sigvt
    set text ""
    set names {}
    set index 0
    foreach {cell source} [list ckdist_last $last_stage ckdist_last $last_stage pibias $netlist pi $netlist ckbuf $netlist] {
        set copy [format %s_s%02d_%d $cell $k $index]
        lassign [mismatch::shifted_copy $source $cell $copy [expr {$seed_base + 8 * $k + $index}] $sigvt] body shifts
        append text $body\n
        lappend names $copy
        incr index
    }
    return [list $text $names]
}

# CLOCK LOADS
# As in the interp bench: each slicer clock carries its slicer, the phase
# detector and deserialiser clocks their flops' clock pins (4 + 4 fins each)
# with a wire a side, and dclkd0 the receive divider. The divider's ck2 goes
# nowhere here, because a bench pulse retimes pi's static code.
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
    append text "xdivide2 ck2_divided ck4 ck2_q ck2_divided vbench 0 dff\n"
    return $text
}

proc ps {value} {
    format %.3fp $value
}

# DECK
# cells is the list of the five cell names in the order of seeded_cells.
proc deck {cells code max_step data} {
    global period clock_edge clock_delay retime_start retime_high vdd stop
    lassign $cells last_i last_q bias pi buffer
    set high [expr {$period / 2 - $clock_edge}]
    set text "vdut vdut 0 {vdd}\nvbench vbench 0 {vdd}\nvdist vdist 0 {vdd}\n"

    append text "\n* QUADRATURE CLOCKS AT THE LAST STAGE\n"
    foreach {name delay} [list i 0 ib [expr {$period / 2}] q [expr {$period / 4}] qb [expr {3 * $period / 4}]] {
        set start [expr {$clock_delay + $delay}]
        append text "v$name ${name}_source 0 pulse(0 {vdd} [ps $start] [ps $clock_edge] [ps $clock_edge] [ps $high] [ps $period])\n"
        append text "r$name ${name}_source ${name}_in 100\n"
    }
    append text "xlast_i i_in ib_in i ib vdist 0 $last_i\n"
    append text "xlast_q q_in qb_in q qb vdist 0 $last_q\n"

    append text "\n* STATIC CODE AND ONE RETIMING PULSE\n"
    set names {}
    for {set j 0} {$j < 16} {incr j} {
        lappend names therm$j
    }
    lappend names sign0 sign1
    foreach name $names level [code::lines $code] {
        append text "v$name $name 0 pwl(0 [expr {$level * $vdd}])\n"
    }
    set points [list 0 0 [ps $retime_start] 0 [ps [expr {$retime_start + $clock_edge}]] $vdd \
        [ps [expr {$retime_start + $clock_edge + $retime_high}]] $vdd [ps [expr {$retime_start + 2 * $clock_edge + $retime_high}]] 0]
    append text "vck2 ck2 0 pwl([join $points { }])\n"

    append text "\n* INTERPOLATOR AND CLOCK BUFFER\n"
    append text "xbias vbn vdut 0 $bias\n"
    append text "xpi i ib q qb [join $names { }] ck2 vbn ckd ckdb cke ckeb vdut 0 $pi\n"
    append text "xbuf ckd ckdb cke ckeb clkd0 clke0 clkd1 clke1 dclkd0 dclke0 dclkd1 dclke1 vdut 0 $buffer\n"
    append text [clock_loads]

    append text "\n.control\nset num_threads=1\n"
    append text "tran [ps 1.0] [ps $stop] 0 [ps $max_step] uic\n"
    append text "set wr_singlescale\n"
    append text "wrdata $data v(clkd0) v(clke0) v(clkd1)\n"
    append text ".endc\n"
    return $text
}

# RUNS
# Two ngspice runs at a time, one thread each. Retries are listed in
# retries.log.
proc write_run {name cells code max_step} {
    global directory
    set data [file join $directory $name.txt]
    file delete -force $data
    spice::write_deck $name "[lindex $cells 5]\n[deck [lrange $cells 0 4] $code $max_step $data]"
}

proc read_edges {name} {
    global directory vdd stop
    set path [file join $directory $name.txt]
    if {![file readable $path]} {
        fail "ngspice wrote no waveform for $name"
    }
    set handle [open $path]
    set times {}
    foreach key {clkd0 clke0 clkd1} { set wave($key) {} }
    while {[gets $handle row] >= 0} {
        if {![string is double -strict [lindex $row 0]]} continue
        if {[llength $row] != 4} {
            close $handle
            fail "$path holds a row of [llength $row] columns"
        }
        lappend times [expr {[lindex $row 0] * 1e12}]
        foreach key {clkd0 clke0 clkd1} value [lrange $row 1 end] {
            lappend wave($key) $value
        }
    }
    close $handle
    if {[llength $times] < 2 || [lindex $times end] < $stop - 1.0} {
        fail "$name stopped early"
    }
    set edges {}
    foreach key {clkd0 clke0 clkd1} {
        lappend edges [interp::crossings $times $wave($key) [expr {$vdd / 2}] rise]
    }
    return $edges
}

proc run_all {jobs} {
    global step_limits directory
    set names [dict keys $jobs]
    foreach name $names {
        lassign [dict get $jobs $name] cells code
        write_run $name $cells $code [lindex $step_limits 0]
    }
    for {set first 0} {$first < [llength $names]} {incr first 2} {
        set batch [lrange $names $first [expr {$first + 1}]]
        catch {spice::run_decks $batch}
        foreach name $batch {
            if {![catch {spice::check_log $name} problem]} continue
            if {![regexp {Timestep too small} [spice::read_file [file join $directory $name.log]]]} {
                fail $problem
            }
            lassign [dict get $jobs $name] cells code
            set handle [open [file join $directory retries.log] a]
            puts $handle "$name: timestep too small at [lindex $step_limits 0] ps, run again at [lindex $step_limits 1] ps"
            close $handle
            write_run $name $cells $code [lindex $step_limits 1]
            if {[catch {spice::run_decks [list $name]; spice::check_log $name} problem]} {
                fail $problem
            }
        }
    }
}

# SAMPLES
set nominal_cells [list ckdist_last ckdist_last pibias pi ckbuf $last_stage]
set jobs [dict create]
foreach code $codes {
    dict set jobs nominal_c$code [list $nominal_cells $code]
}
for {set k 0} {$k < $sample_count} {incr k} {
    if {[catch {seeded_cells $k} result]} {
        fail $result
    }
    lassign $result text names
    set sample_cells [concat $names [list $text]]
    foreach code $codes {
        dict set jobs [format s%02d_c%d $k $code] [list $sample_cells $code]
    }
}
run_all $jobs

# SPACING ERRORS
set window_end [expr {$settle + $window_cycles * $period}]
set de {}
set dd {}
foreach name [dict keys $jobs] {
    lassign [read_edges $name] d0 e0 d1
    if {[catch {
        dict set de $name [spacing::offset $d0 $e0 $nominal_de $period $settle $window_end]
        dict set dd $name [spacing::offset $d0 $d1 $nominal_dd $period $settle $window_end]
    } problem]} {
        fail "$name: $problem"
    }
}

foreach code $codes {
    puts [format "nominal_de_ps_c%d = %.3f" $code [expr {$nominal_de + [dict get $de nominal_c$code]}]]
    puts [format "nominal_dd_ps_c%d = %.3f" $code [expr {$nominal_dd + [dict get $dd nominal_c$code]}]]
}
set worst_de {}
set worst_dd {}
set spreads_de {}
set spreads_dd {}
foreach code $codes {
    set sample_de [dict filter $de key s*_c$code]
    set sample_dd [dict filter $dd key s*_c$code]
    if {[dict size $sample_de] != $sample_count || [dict size $sample_dd] != $sample_count} {
        fail "code $code has [dict size $sample_de] samples, not $sample_count"
    }
    lappend spreads_de [spacing::sigma [dict values $sample_de]]
    lappend spreads_dd [spacing::sigma [dict values $sample_dd]]
    lassign [spacing::worst $sample_de] name value
    puts [format "worst_de_ps_c%d = %.3f" $code [expr {abs($value)}]]
    puts [format "worst_de_signed_ps_c%d = %.3f" $code $value]
    dict set worst_de $name $value
    lassign [spacing::worst $sample_dd] name value
    puts [format "worst_dd_ps_c%d = %.3f" $code [expr {abs($value)}]]
    puts [format "worst_dd_signed_ps_c%d = %.3f" $code $value]
    dict set worst_dd $name $value
}
lassign [spacing::worst $worst_de] de_name de_value
lassign [spacing::worst $worst_dd] dd_name dd_value
set worst [expr {max(abs($de_value), abs($dd_value))}]
puts "worst D0 to E0 spacing in $de_name, worst D0 to D1 spacing in $dd_name"
puts [format "sigma_de_ps = %.3f" [tcl::mathfunc::max {*}$spreads_de]]
puts [format "sigma_dd_ps = %.3f" [tcl::mathfunc::max {*}$spreads_dd]]
puts [format "worst_de_ps = %.3f" [expr {abs($de_value)}]]
puts [format "worst_dd_ps = %.3f" [expr {abs($dd_value)}]]
puts [format "worst_error_ps = %.3f" $worst]
puts [format "cpu_s = %.1f" $spice::cpu]

# COMMITTED BUDGET
if {[catch {spacing::budget $budget_file $corner} committed]} {
    fail $committed
}
puts [format "budget_ps = %.3f" $committed]
puts [format "budget_excess_ps = %.3f" [expr {round(($worst - $committed) * 1000) / 1000.0}]]
