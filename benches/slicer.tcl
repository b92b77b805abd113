set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib wave.tcl]
source [file join $root benches lib mismatch.tcl]
source [file join $root benches lib trim.tcl]

proc fail {message} {
    puts stderr "slicer: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_SIGVT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set sigvt $env(SIGNOFF_SIGVT)
set spice::folder $dir
set spice::includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]

# SETTINGS
set mismatch_seed_base 7100     ;# seed k draws its device shifts from mismatch_seed_base + k
set noise_seed_base 9100        ;# trial t of seed k draws its samples from noise_seed_base + 16 k + t
set seed_count 32
set period 125e-12              ;# 8 GHz, as each slicer clock in the lane
set ck_delay 75e-12
set ck_edge 15e-12
set level_lead 50e-12           ;# the pad moves this long before a rising edge, in precharge
set level_edge 10e-12
set sample_delay 100e-12        ;# after the rising edge, q held
set settle_cycles 1
set noise 1e-3                  ;# rms, input-referred, the link model's estimate
set window 4e-3                 ;# probe half-width, four sigma of the noise
set fine_step 0.5e-3
set coarse_step 4e-3
set coarse_levels 17
set parallel 2
# SLICER_NGSPICE caps the ngspice sessions open at once (two by default).
if {[info exists env(SLICER_NGSPICE)]} {
    if {![string is integer -strict $env(SLICER_NGSPICE)] || $env(SLICER_NGSPICE) < 1} {
        puts stderr "slicer: SLICER_NGSPICE must be a count of 1 or more, not '$env(SLICER_NGSPICE)'"
        exit 1
    }
    set parallel $env(SLICER_NGSPICE)
}
set pad_limit [expr {$vdd / 2}] ;# the pad source spans ground to vdd

# The lane's 2 ps step limit. A transient that still stops is run again at
# 1 ps and listed in retries.log, and one that stops at 1 ps stops the bench.
# Nothing goes to stderr short of a failure, because signoff takes any
# stderr text as a failed run.
set step_limits {2p 1p}

file delete -force [file join $dir retries.log]

# SEEDED COPIES OF THE SLICER
set handle [open $env(SIGNOFF_NETLIST)]
set netlist [read $handle]
close $handle
set seeds {}
for {set k 0} {$k < $seed_count} {incr k} {
    set cell [format slicer_seed%02d $k]
    if {[catch {mismatch::shifted_copy $netlist slicer $cell [expr {$mismatch_seed_base + $k}] $sigvt} result]} {
        fail $result
    }
    set path [file join $dir $cell.sp]
    set handle [open $path w]
    puts $handle [lindex $result 0]
    close $handle
    lappend seeds $k
    set cell_of($k) $cell
    set include_of($k) $path
}

# TESTBENCH
# As D0 in rx.sp: the pad through 50 ohm and rxfe, vref through 1 kohm with
# 100 fF, and on q the phase detectors' hold latch and flop and the
# deserialiser's capture flop. The slicer and its loads take the bench clock
# through their own 100 ohm. Trim and pad levels are changed by alter.
proc cycle_edge {k} {
    global ck_delay period
    return [expr {$ck_delay + $k * $period}]
}

proc deck {cell include} {
    global period ck_delay ck_edge vdd
    set high [expr {$period / 2 - $ck_edge}]
    set lines [list ".options chgtol=1e-16"]
    if {$include ne ""} {
        lappend lines ".include \"$include\""
    }
    lappend lines "vsupply vdd 0 {vdd}"
    lappend lines "vck ck_source 0 pulse(0 {vdd} $ck_delay $ck_edge $ck_edge $high $period)"
    lappend lines "rck ck_source ck 100" "rck_load ck_source ck_load 100"
    lappend lines "vdata data_source 0 pwl(0 [expr {$vdd / 2}] 1n [expr {$vdd / 2}])" "rdata data_source pad 50"
    lappend lines "vref_source ref_source 0 {vdd/2}" "rref ref_source vref 1k" "cref vref 0 100f"
    lappend lines "xfrontend pad vref 0 sin vdd 0 rxfe"
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend lines "vtrim$bit trim$bit 0 dc 0"
    }
    lappend lines "xdut sin vref ck trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd 0 $cell"
    lappend lines "xhold q ck_load hold_q vdd 0 dlat"
    lappend lines "xcapture q ck_load capture_q capture_qn vdd 0 dff"
    lappend lines "xnext q ck_load next_q next_qn vdd 0 dff"
    foreach net {ck ck_load pad vref hold_q capture_q capture_qn next_q next_qn} {
        lappend lines "cwire_$net $net 0 {cwire}"
    }
    lappend lines ".ic v(vref)=[expr {$vdd / 2}] v(pad)=[expr {$vdd / 2}] v(sin)=[expr {$vdd / 2}]"
    return [join $lines \n]
}

# Every transient starts from uic with vref, the pad and sin at vdd/2 (the
# operating point failed at some seeds and codes), so the pad starts there.
proc pad_points {levels} {
    global vdd level_lead level_edge
    set middle [expr {$vdd / 2}]
    set points [list 0 $middle]
    set previous 0.0
    set k 0
    foreach level $levels {
        set start [expr {[cycle_edge $k] - $level_lead}]
        lappend points [format %.4e $start] [format %.6f [expr {$middle + $previous}]]
        lappend points [format %.4e [expr {$start + $level_edge}]] [format %.6f [expr {$middle + $level}]]
        set previous $level
        incr k
    }
    return $points
}

# NGSPICE SESSIONS
# One ngspice process a slicer copy, fed through a pipe, so the netlist is
# read once and each trial is a few alter commands and a new transient.
proc session_open {name cell include} {
    global sessions
    spice::write_deck $name [deck $cell $include]
    set deck [file join $spice::folder $name.sp]
    if {[catch {open "|sh -c {ngspice -p \"\$0\" 2>&1; times} [list $deck]" r+} pipe]} {
        fail "could not start ngspice on $deck: $pipe"
    }
    fconfigure $pipe -buffering line
    dict set sessions $name [dict create pipe $pipe log [open [file join $spice::folder $name.log] w] runs 0]
    session_send $name [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
}

proc session_send {name commands} {
    global sessions
    set pipe [dict get $sessions $name pipe]
    foreach command $commands {
        puts $pipe $command
    }
    puts $pipe "echo @@ready@@"
}

# Reads up to the marker, keeps the text in the session log and returns it.
proc session_wait {name} {
    global sessions
    set pipe [dict get $sessions $name pipe]
    set log [dict get $sessions $name log]
    set text ""
    while {1} {
        if {[gets $pipe line] < 0} {
            fail "ngspice in session $name ended early; see [file join $spice::folder $name.log]"
        }
        if {[string trim $line] eq "@@ready@@"} {
            break
        }
        puts $log $line
        append text $line \n
    }
    flush $log
    return $text
}

proc session_close {name} {
    global sessions
    set pipe [dict get $sessions $name pipe]
    puts $pipe quit
    set rest [read $pipe]
    if {[catch {close $pipe} message]} {
        fail "ngspice in session $name: $message"
    }
    puts [dict get $sessions $name log] $rest
    close [dict get $sessions $name log]
    if {[catch {spice::child_cpu $rest} seconds]} {
        fail "session $name: $seconds"
    }
    set spice::cpu [expr {$spice::cpu + $seconds}]
    set ::cpu_of($name) $seconds
    set ::transients_of($name) [dict get $sessions $name runs]
    dict unset sessions $name
}

# ngspice keeps going after a failed command, so the text of each transient
# is read for any sign of one.
proc failure_in {text} {
    foreach pattern {
        {(?m)^\s*(Error|ERROR|Fatal|FATAL)\b.*$}
        {(?m)^.*[Ee]rror:.*$}
        {(?m)^.*simulation\(s\) aborted.*$}
        {(?m)^.*[Tt]imestep too small.*$}
        {(?m)^.*no such vector.*$}
    } {
        if {[regexp $pattern $text line]} {
            return [string trim $line]
        }
    }
    if {![regexp {No. of Data Rows} $text]} {
        return "no transient ran"
    }
    return ""
}

proc trial_commands {name code levels step} {
    global vdd
    set commands {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend commands "alter vtrim$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend commands "alter @vdata\[pwl\] = \[ [join [pad_points $levels] { }] \]"
    set stop [expr {[cycle_edge [expr {[llength $levels] - 1}]] + $::sample_delay + 5e-12}]
    lappend commands "tran $step [format %.4e $stop] uic"
    lappend commands "wrdata [file join $spice::folder $name.dat] v(q)" "destroy all"
    return $commands
}

# RUNNING THE SEEDS
# Each slicer's work is a coroutine that yields {code levels} and is resumed
# with one decision a level. At most parallel sessions run side by side.
proc measure {code levels} {
    global settle_cycles
    set padded [concat [lrepeat $settle_cycles [lindex $levels 0]] $levels]
    set decisions [yield [list $code $padded]]
    return [lrange $decisions $settle_cycles end]
}

proc send_trial {name request step} {
    global sessions
    lassign $request code levels
    dict set sessions $name request $request
    dict set sessions $name step $step
    file delete -force [file join $spice::folder $name.dat]
    session_send $name [trial_commands $name $code $levels $step]
}

proc read_trial {name} {
    global sessions step_limits sample_delay vdd
    set text [session_wait $name]
    set request [dict get $sessions $name request]
    set step [dict get $sessions $name step]
    set problem [failure_in $text]
    if {$problem ne ""} {
        set next [lsearch -exact $step_limits $step]
        incr next
        if {$next >= [llength $step_limits]} {
            fail "$name, code [lindex $request 0]: '$problem' at every step limit"
        }
        set handle [open [file join $spice::folder retries.log] a]
        puts $handle "$name, code [lindex $request 0]: '$problem' at a $step step limit"
        close $handle
        incr ::retries
        return [list again [lindex $step_limits $next]]
    }
    if {[catch {wave::read [file join $spice::folder $name.dat]} data]} {
        fail $data
    }
    set times {}
    for {set k 0} {$k < [llength [lindex $request 1]]} {incr k} {
        lappend times [expr {[cycle_edge $k] + $sample_delay}]
    }
    dict set sessions $name runs [expr {[dict get $sessions $name runs] + 1}]
    incr ::transients
    return [list done [trim::decisions [dict get $data time] [dict get $data v(q)] $vdd $times]]
}

# jobs: {name cell include command} each; command runs as a coroutine.
proc run_jobs {jobs} {
    global parallel step_limits
    set waiting $jobs
    set active {}
    while {[llength $waiting] || [llength $active]} {
        while {[llength $active] < $parallel && [llength $waiting]} {
            lassign [lindex $waiting 0] name cell include command
            set waiting [lrange $waiting 1 end]
            session_open $name $cell $include
            session_wait $name
            set request [coroutine work_$name {*}$command]
            if {[llength $request]} {
                send_trial $name $request [lindex $step_limits 0]
                lappend active $name
            } else {
                session_close $name
            }
        }
        set still {}
        foreach name $active {
            lassign [read_trial $name] outcome value
            if {$outcome eq "again"} {
                send_trial $name [dict get $::sessions $name request] $value
                lappend still $name
                continue
            }
            set request [work_$name $value]
            if {[llength $request]} {
                send_trial $name $request [lindex $step_limits 0]
                lappend still $name
            } else {
                session_close $name
            }
        }
        set active $still
    }
}

# THRESHOLDS
# All against vref, in volts. A rising staircase gives each decision after
# a 0 until the threshold is passed (trim::bracket).
proc staircase_window {code low high step} {
    set count [expr {int(round(($high - $low) / $step)) + 1}]
    set levels [trim::staircase $low $high $count]
    return [trim::bracket $levels [measure $code $levels]]
}

# Fine levels over a bracket and one step either side, widened by a coarse
# step on the side it misses.
proc fine_threshold {code low high} {
    global fine_step coarse_step pad_limit
    set low [expr {max($low - $fine_step, -$pad_limit)}]
    set high [expr {min($high + $fine_step, $pad_limit)}]
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        set found [staircase_window $code $low $high $fine_step]
        switch [lindex $found 0] {
            inside { return [expr {([lindex $found 1] + [lindex $found 2]) / 2}] }
            below { set low [expr {max($low - $coarse_step, -$pad_limit)}] }
            above { set high [expr {min($high + $coarse_step, $pad_limit)}] }
        }
    }
    fail "code $code: the fine staircase lost the threshold near [format %.4f $low] .. [format %.4f $high] V"
}

# Coarse levels from vref outwards on the given side, moved by their own
# span until the threshold is inside, then fine levels. They start at vref
# and not at the probe edge, because a threshold close to the edge can fall
# either side of it from one transient to the next.
proc full_threshold {code side} {
    global coarse_step coarse_levels pad_limit
    set span [expr {$coarse_step * ($coarse_levels - 1)}]
    if {$side eq "above"} {
        set low 0.0
        set high [expr {min($span, $pad_limit)}]
    } else {
        set high 0.0
        set low [expr {max(-$span, -$pad_limit)}]
    }
    while {1} {
        set found [staircase_window $code $low $high $coarse_step]
        if {[lindex $found 0] eq "inside"} {
            return [fine_threshold $code [lindex $found 1] [lindex $found 2]]
        }
        if {[lindex $found 0] ne $side} {
            fail "code $code: the threshold moved to the other side of the probe window"
        }
        if {$side eq "above" ? $high >= $pad_limit : $low <= -$pad_limit} {
            fail "code $code: no threshold within the pad range, [lindex $found 0] [format %.3f [expr {$side eq "above" ? $high : $low}]] V"
        }
        if {$side eq "above"} {
            set low $high
            set high [expr {min($low + $span, $pad_limit)}]
        } else {
            set high $low
            set low [expr {max($high - $span, -$pad_limit)}]
        }
    }
}

# Probe at vref and four noise sigma either side. Returns below, above, or
# the threshold from a fine staircase over the half window that holds it.
proc probe_threshold {code} {
    global window
    set found [trim::probe $window [measure $code [list [expr {-$window}] 0.0 $window]]]
    if {[lindex $found 0] ne "inside"} {
        return $found
    }
    return [fine_threshold $code [lindex $found 1] [lindex $found 2]]
}

# ONE SEED
# The decision rule and the 64 samples a trial are the RTL's, the threshold
# at each trial code is a transistor figure, and the noise on each sample is
# the link model's stated estimate, drawn here because a transient has none.
# A threshold outside the probe window gives 64 equal samples, which
# neglects a draw beyond four sigma (3.2e-5 a sample, 2e-3 a trial).
proc seed_work {k} {
    global noise noise_seed_base figures
    set state [trim::start]
    set known [dict create]
    set trial 0
    while {![dict get $state done]} {
        set code [dict get $state trial]
        if {![dict exists $known $code]} {
            dict set known $code [probe_threshold $code]
        }
        set threshold [dict get $known $code]
        set draws [mismatch::normals [expr {$noise_seed_base + 16 * $k + $trial}] $trim::samples]
        switch $threshold {
            below { set ones $trim::samples }
            above { set ones 0 }
            default { set ones [trim::ones $threshold $noise $draws] }
        }
        dict lappend figures($k) codes $code
        dict lappend figures($k) ones $ones
        set state [trim::advance $state $ones]
        incr trial
    }
    set final [dict get $state code]
    if {![dict exists $known $final]} {
        dict set known $final [probe_threshold $final]
    }
    foreach {name code} [list before 32 after $final] {
        set threshold [dict get $known $code]
        if {$threshold in {below above}} {
            set threshold [full_threshold $code $threshold]
            dict set known $code $threshold
        }
        dict set figures($k) $name $threshold
    }
    dict set figures($k) code $final
    dict set figures($k) flagged [dict get $state flagged]
    return {}
}

# NOMINAL DEVICE
# Once a corner. At code 0 the nominal slicer can read 1 with sin at ground,
# so the bottom of the pad range is tried first and stands in for the
# threshold when it reads 1.
proc nominal_work {} {
    global nominal pad_limit
    set found [probe_threshold 32]
    if {$found in {below above}} {
        set found [full_threshold 32 $found]
    }
    dict set nominal 32 $found
    set found [probe_threshold 63]
    if {$found in {below above}} {
        set found [full_threshold 63 $found]
    }
    dict set nominal 63 $found
    if {[lindex [measure 0 [list [expr {-$pad_limit}]]] 0]} {
        dict set nominal 0 [expr {-$pad_limit}]
        dict set nominal code0_bound 1
    } else {
        dict set nominal 0 [full_threshold 0 below]
        dict set nominal code0_bound 0
    }
    return {}
}

set nominal [dict create]
set transients 0
set retries 0
set jobs [list [list nominal slicer {} nominal_work]]
foreach k $seeds {
    set figures($k) [dict create]
    lappend jobs [list seed_$cell_of($k) $cell_of($k) $include_of($k) [list seed_work $k]]
}
run_jobs $jobs

# FIGURES
set csv [open [file join $dir slicer_offsets.csv] w]
puts $csv "seed,code,flagged,offset_before_mv,residual_mv,trial_codes,ones,transients,cpu_s"
set residual_max 0.0
set before_max 0.0
set flagged 0
set sum 0.0
foreach k $seeds {
    set offset [expr {1000 * [dict get $figures($k) before]}]
    set residual [expr {1000 * [dict get $figures($k) after]}]
    set residual_max [expr {max($residual_max, abs($residual))}]
    set before_max [expr {max($before_max, abs($offset))}]
    set sum [expr {$sum + $offset}]
    incr flagged [dict get $figures($k) flagged]
    set session seed_$cell_of($k)
    puts $csv [format "%d,%d,%d,%.4f,%.4f,%s,%s,%d,%.1f" [expr {$mismatch_seed_base + $k}] [dict get $figures($k) code] \
        [dict get $figures($k) flagged] $offset $residual [dict get $figures($k) codes] [dict get $figures($k) ones] \
        $transients_of($session) $cpu_of($session)]
}
close $csv
set mean [expr {$sum / $seed_count}]
set squares 0.0
foreach k $seeds {
    set squares [expr {$squares + (1000 * [dict get $figures($k) before] - $mean) ** 2}]
}
set sigma [expr {sqrt($squares / ($seed_count - 1))}]
if {$sigma <= 0} {
    fail "offset sigma before trim is zero"
}
set span [expr {1000 * ([dict get $nominal 63] - [dict get $nominal 0])}]

puts "nominal_offset_mv = [format %.3f [expr {1000 * [dict get $nominal 32]}]]"
puts "nominal_code0_mv = [format %.2f [expr {1000 * [dict get $nominal 0]}]]"
puts "nominal_code0_at_ground = [dict get $nominal code0_bound]"
puts "nominal_code63_mv = [format %.2f [expr {1000 * [dict get $nominal 63]}]]"
puts "offset_before_mean_mv = [format %.3f $mean]"
puts "residual_max_mv = [format %.3f $residual_max]"
puts "offset_before_max_mv = [format %.3f $before_max]"
puts "offset_before_sigma_mv = [format %.3f $sigma]"
puts "trim_range_sigma = [format %.3f [expr {$span / 2 / $sigma}]]"
puts "trim_high_sigma = [format %.3f [expr {1000 * ([dict get $nominal 63] - [dict get $nominal 32]) / $sigma}]]"
puts "flagged_seeds = $flagged"
puts "seeds = $seed_count"
puts "nominal_cpu_s = [format %.1f $cpu_of(nominal)]"
puts "step_retries = $retries"
puts "transients_per_seed = [format %.1f [expr {double($transients) / $seed_count}]]"
puts "cpu_s_per_seed = [format %.1f [expr {$spice::cpu / $seed_count}]]"
