set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib mismatch.tcl]
source [file join $root benches lib trim.tcl]
source [file join $root benches lib prbs.tcl]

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
set level_lead 20e-12           ;# the pad and the trim move this long before a rising edge, in precharge
set level_edge 10e-12
set sample_delay 100e-12        ;# after the rising edge, q held
set stop_delay 101e-12          ;# each run of cycles pauses here, before the next level moves
set noise 1e-3                  ;# rms, input-referred, the link model's estimate
set window 4e-3                 ;# four sigma of the noise
set grid_step 0.5e-3            ;# every level is a whole number of these from vref
set first_reach 8               ;# grid steps from a known side to the first level tried beyond it
set cal_counted 1               ;# decisions counted at each code with cal set, after one settling cycle
set other_load 3e-15            ;# phase detector and deserialiser inputs on each other slicer's q and qb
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
set grid_limit [expr {int(floor($pad_limit / $grid_step + 1e-9))}]

# The lane's 2 ps step limit. A session whose transient stops is run again
# from the start at 1 ps and listed in retries.log, and one that stops at
# 1 ps stops the bench. Nothing goes to stderr short of a failure, because
# signoff takes any stderr text as a failed run.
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

# THE OTHER THREE SLICERS
# E0, D1 and E1 hold code 32 during D0's search, as in the lane. At code 32
# every trim leg is off, so they are the slicer without its trim decoder,
# the leg gates tied to ground. The decoder is static logic that carries no
# signal to sin or vref, and dropping it cuts a third of each cycle's cost.
set decoded {raise0 raise1 raise2 raise3 raise4 lower0 lower1 lower2 lower3 lower4 trim5_bar}
if {[catch {spice::shared_part $env(SIGNOFF_NETLIST) slicer $decoded {vdd vss} 1} result]} {
    fail $result
}
set others_path [file join $dir others.sp]
set handle [open $others_path w]
puts $handle [lindex $result 0]

# The phase detector's flop and the deserialiser's capture flop hold the
# same state, so one copy twice as strong stands for both.
if {[catch {spice::merged_cell $env(SIGNOFF_NETLIST) dff 2} result]} {
    fail $result
}
puts $handle $result
close $handle

# TESTBENCH
# As D0 in rx.sp: the pad through 50 ohm and rxfe, vref from the lane's
# source (1 kohm on 1 pF), and on q the phase detectors' hold latch and flop
# and the deserialiser's capture flop. E0, D1 and E1 share sin and vref,
# each on its own clock a quarter period after the one before. Every clock
# reaches its slicer through 100 ohm, and the flops' clock through its own.
# The trims, cal and the pad are PWL sources that grow as the search goes on.
proc cycle_edge {k} {
    global ck_delay period
    return [expr {$ck_delay + $k * $period}]
}

proc deck {cell include} {
    global period ck_delay ck_edge vdd decoded others_path other_load
    set high [expr {$period / 2 - $ck_edge}]
    set middle [expr {$vdd / 2}]
    set lines [list ".options chgtol=1e-16" ".include \"$others_path\""]
    if {$include ne ""} {
        lappend lines ".include \"$include\""
    }
    lappend lines "vsupply vdd 0 {vdd}"
    foreach clock {ck ck_e0 ck_d1 ck_e1} quarter {0 1 2 3} {
        set delay [expr {$ck_delay + $quarter * $period / 4}]
        lappend lines "v$clock ${clock}_source 0 pulse(0 {vdd} $delay $ck_edge $ck_edge $high $period)"
        lappend lines "r$clock ${clock}_source $clock 100"
    }
    lappend lines "rck_load ck_source ck_load 100"
    lappend lines "vdata data_source 0 pwl(0 $middle 1n $middle)" "rdata data_source pad 50"
    lappend lines "v_vref vref_src 0 {vdd/2}" "r_vref vref_src vref 1k" "c_vref vref 0 {1p*cscale}"

    # The power-up from uic kicks vref 0.3 mV high, and 1 kohm on 1 pF takes
    # some 3 ns to bring it back. A switch holds it at its source for the
    # first cycle, which every session throws away, and is open after it.
    set release [format %.4e [expr {$ck_delay + $period - 10e-12}]]
    lappend lines "s_hold vref_src vref hold 0 hold_switch" ".model hold_switch sw vt=[expr {$vdd / 2}] vh=0.1 ron=10 roff=1e15"
    lappend lines "v_hold hold 0 pwl(0 {vdd} $release {vdd} [format %.4e [expr {$release + 5e-12}]] 0)"
    lappend lines "vcal cal 0 pwl(0 0 1n 0)"
    lappend lines "xfrontend pad vref cal sin vdd 0 rxfe"
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend lines "vtrim$bit trim$bit 0 pwl(0 0 1n 0)"
    }
    lappend lines "xdut sin vref ck trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd 0 $cell"
    lappend lines "xhold q ck_load hold_q vdd 0 dlat"
    lappend lines "xcapture q ck_load capture_q capture_qn vdd 0 dff_x2"

    # E0, D1, E1 AT CODE 32
    set legs [lrepeat [llength $decoded] 0]
    set loaded {}
    foreach slicer {e0 d1 e1} {
        lappend lines "x$slicer sin vref ck_$slicer vdd 0 0 0 0 0 q_$slicer qb_$slicer vdd 0 [join $legs { }] slicer_core"
        foreach net [list q_$slicer qb_$slicer] {
            lappend lines "cload_$net $net 0 $other_load"
            lappend loaded $net
        }
    }
    foreach net [concat {ck ck_load ck_e0 ck_d1 ck_e1 pad vref hold_q} $loaded] {
        lappend lines "cwire_$net $net 0 {cwire}"
    }
    foreach net {capture_q capture_qn} {
        lappend lines "cwire_$net $net 0 {2*cwire}"
    }
    lappend lines ".ic v(vref)=$middle v(pad)=$middle v(sin)=$middle"
    return [join $lines \n]
}

# NGSPICE SESSIONS
# One ngspice process a slicer copy, fed through a pipe, and one transient
# in it for the whole search: it pauses after each run of cycles, the PWL
# sources are extended and it resumes. Each run of cycles starts with the
# level change before its first edge, after the pause.
proc session_open {name cell include} {
    global sessions vdd step_limits
    spice::write_deck $name [deck $cell $include]
    set deck [file join $spice::folder $name.sp]
    if {[catch {open "|sh -c {ngspice -p \"\$0\" 2>&1; times} [list $deck]" r+} pipe]} {
        fail "could not start ngspice on $deck: $pipe"
    }
    fconfigure $pipe -buffering line
    set middle [format %.6f [expr {$vdd / 2}]]
    dict set sessions $name [dict create pipe $pipe log [open [file join $spice::folder $name.log] w] \
        cycle 0 runs 0 step [lindex $step_limits 0] started 0 \
        pad [list 0 $middle] cal [list 0 0] trims [lrepeat 6 [list 0 0]] bits 0]
    session_send $name [list "set num_threads=1"]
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
    set ::cycles_of($name) [dict get $sessions $name cycle]
    dict unset sessions $name
}

# ngspice keeps going after a failed command, so the text of each run of
# cycles is read for any sign of one.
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
    if {![regexp {condition met: stop} $text]} {
        return "the transient did not pause"
    }
    return ""
}

# Appends a step to a PWL point list unless the value holds.
proc pwl_step {points at value} {
    global level_edge
    set last [lindex $points end]
    if {$value == $last} {
        return $points
    }
    lappend points [format %.5e $at] $last [format %.5e [expr {$at + $level_edge}]] $value
    return $points
}

# A request is {code cal levels}: the trim code and cal for the whole run,
# and one pad level against vref a cycle. With cal set the pad carries
# PRBS7 at the lane's 62.5 ps unit interval instead, from ground to vdd,
# crossing at the edge slicers' instants as data does in the lane.
proc send_cycles {name request} {
    global sessions vdd level_lead level_edge period sample_delay stop_delay
    lassign $request code cal levels
    set session [dict get $sessions $name]
    set first [dict get $session cycle]
    set start [expr {[cycle_edge $first] - $level_lead}]

    set trims [dict get $session trims]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set index [expr {5 - $bit}]
        lset trims $index [pwl_step [lindex $trims $index] $start [expr {($code >> $bit) & 1 ? $vdd : 0}]]
    }
    dict set session trims $trims
    dict set session cal [pwl_step [dict get $session cal] $start [expr {$cal ? $vdd : 0}]]

    set pad [dict get $session pad]
    set middle [expr {$vdd / 2}]
    set times {}
    set k $first
    foreach level $levels {
        set change [expr {[cycle_edge $k] - $level_lead}]
        if {$cal} {
            set bits [prbs::sequence 7 [expr {[dict get $session bits] + 2}]]
            foreach bit [lrange $bits end-1 end] quarter {1 3} {
                set at [expr {[cycle_edge $k] + $quarter * $period / 4 - $level_edge / 2}]
                set pad [pwl_step $pad $at [format %.6f [expr {$bit ? $vdd : 0}]]]
            }
            dict incr session bits 2
        } else {
            set pad [pwl_step $pad $change [format %.6f [expr {$middle + $level}]]]
        }
        lappend times [expr {[cycle_edge $k] + $sample_delay}]
        incr k
    }
    dict set session pad $pad
    dict set session cycle $k
    dict set session times $times
    dict set session request $request
    dict set session stop [expr {[cycle_edge [expr {$k - 1}]] + $stop_delay}]
    dict set sessions $name $session
    session_send $name [run_commands $name]
}

proc run_commands {name} {
    global sessions
    set session [dict get $sessions $name]
    set commands [list "alter @vdata\[pwl\] = \[ [join [dict get $session pad] { }] \]"]
    lappend commands "alter @vcal\[pwl\] = \[ [join [dict get $session cal] { }] \]"
    foreach bit {5 4 3 2 1 0} points [dict get $session trims] {
        lappend commands "alter @vtrim$bit\[pwl\] = \[ [join $points { }] \]"
    }
    # delete clears the save list as well, so a new transient sets it again
    set stop "stop when time > [format %.5e [dict get $session stop]]"
    if {[dict get $session started]} {
        lappend commands "delete all" $stop resume
    } else {
        lappend commands "delete all" "save v(q)" $stop "tran [dict get $session step] 1u uic"
    }
    set runs [dict get $session runs]
    set k 0
    foreach time [dict get $session times] {
        lappend commands "meas tran q${runs}_$k find v(q) at=[format %.5e $time]"
        incr k
    }
    return $commands
}

proc read_cycles {name} {
    global sessions step_limits vdd
    set text [session_wait $name]
    set session [dict get $sessions $name]
    set problem [failure_in $text]
    if {$problem ne ""} {
        set next [expr {[lsearch -exact $step_limits [dict get $session step]] + 1}]
        if {$next >= [llength $step_limits]} {
            fail "$name, cycle [dict get $session cycle]: '$problem' at every step limit"
        }
        set handle [open [file join $spice::folder retries.log] a]
        puts $handle "$name, cycle [dict get $session cycle]: '$problem' at a [dict get $session step] step limit"
        close $handle
        incr ::retries
        # The PWL sources hold the whole search so far, so one transient
        # from the start at the finer step takes the session back to here.
        dict set session step [lindex $step_limits $next]
        dict set session started 0
        dict set sessions $name $session
        session_send $name [concat [list "destroy all"] [run_commands $name]]
        return [read_cycles $name]
    }
    set runs [dict get $session runs]
    set decisions {}
    for {set k 0} {$k < [llength [dict get $session times]]} {incr k} {
        if {![regexp -line "^\\s*q${runs}_$k\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            fail "$name: no value of q at sample $k of run $runs; see [file join $spice::folder $name.log]"
        }
        lappend decisions [expr {$value > $vdd / 2.0}]
    }
    dict set session started 1
    dict incr session runs
    dict set sessions $name $session
    return $decisions
}

# RUNNING THE SEEDS
# Each slicer's work is a coroutine that yields a request and is resumed
# with one decision a cycle. At most parallel sessions run side by side.
proc run_cycles {code cal levels} {
    return [yield [list $code $cal $levels]]
}

# jobs: {name cell include command} each; command runs as a coroutine.
proc run_jobs {jobs} {
    global parallel sessions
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
                send_cycles $name $request
                lappend active $name
            } else {
                session_close $name
            }
        }
        set still {}
        foreach name $active {
            set request [work_$name [read_cycles $name]]
            if {[llength $request]} {
                send_cycles $name $request
                lappend still $name
            } else {
                session_close $name
            }
        }
        set active $still
    }
}

# DECISIONS ON THE GRID
# A decision is taken after a cycle that read 0 at the same code, as on a
# rising staircase, because a 1 in the cycle before lowers the threshold by
# a few tenths of a millivolt. When the code has changed or the last cycle
# read 1, one cycle half a grid step lower goes first. The first cycle of a
# session starts from uic and is thrown away too.
proc decide {code index} {
    global grid_step grid_limit
    set who [info coroutine]
    set levels [list [expr {$index * $grid_step}]]
    if {![info exists ::last($who)] || [lindex $::last($who) 0] != $code || [lindex $::last($who) 1] != 0} {
        set levels [linsert $levels 0 [expr {max($index - 1, -$grid_limit) * $grid_step}]]
    }
    if {![info exists ::last($who)]} {
        set levels [linsert $levels 0 [lindex $levels 0]]
    }
    set decision [lindex [run_cycles $code 0 $levels] end]
    set ::last($who) [list $code $decision]
    set key $who,$code
    if {![info exists ::known($key)]} {
        set ::known($key) [trim::bracket_start]
    }
    if {[catch {trim::bracket_record $::known($key) $index $decision} bracket]} {
        fail "[string trimleft $who :], code $code: $bracket"
    }
    set ::known($key) $bracket
    return $decision
}

proc bracket_of {code} {
    set key [info coroutine],$code
    if {![info exists ::known($key)]} {
        set ::known($key) [trim::bracket_start]
    }
    return $::known($key)
}

# Threshold against vref in volts, or below or above when the pad range
# holds none.
proc full_threshold {code} {
    global first_reach grid_limit grid_step
    while {![trim::bracket_done [bracket_of $code]]} {
        set next [trim::bracket_next [bracket_of $code] $first_reach $grid_limit]
        if {$next in {below above}} {
            return $next
        }
        decide $code $next
    }
    return [trim::bracket_threshold [bracket_of $code] $grid_step]
}

proc threshold_or_fail {code} {
    set found [full_threshold $code]
    if {$found in {below above}} {
        fail "[string trimleft [info coroutine] :], code $code: no threshold within the pad range, $found"
    }
    return $found
}

# The count of ones a trial reads, to the grid step.
proc trial_count {code draws} {
    global grid_step window noise first_reach grid_limit
    while {1} {
        set count [trim::bracket_count [bracket_of $code] $grid_step $window $noise $draws]
        if {$count ne ""} {
            return $count
        }
        decide $code [trim::bracket_next [bracket_of $code] $first_reach $grid_limit]
    }
}

# Whether a trial reads more than half ones, from one decision at the level
# that settles it. Returns the count when the bracket already gives it, else
# 64 or 0 in its place.
proc trial_keep {code draws} {
    global grid_step window noise
    set count [trim::bracket_count [bracket_of $code] $grid_step $window $noise $draws]
    if {$count ne ""} {
        return [list $count 1]
    }
    set index [trim::keep_index $grid_step $window $noise $draws]
    set bracket [bracket_of $code]
    if {[dict get $bracket hi] ne "" && [dict get $bracket hi] <= $index} {
        return [list $trim::samples 0]
    }
    if {[dict get $bracket lo] ne "" && [dict get $bracket lo] >= $index} {
        return [list 0 0]
    }
    return [list [expr {[decide $code $index] ? $trim::samples : 0}] 0]
}

# ONE SEED
# The decision rule and the 64 samples a trial are the RTL's, the threshold
# at each trial code is a transistor figure, and the noise on each sample is
# the link model's stated estimate, drawn here because a transient has none.
# A threshold beyond four sigma gives 64 equal samples, which neglects a
# draw beyond four sigma (3.2e-5 a sample, 2e-3 a trial). The threshold at
# code 32 comes first, so the first trial is known. Only the last two codes
# need their counts; every other trial needs its bit.
proc seed_work {k} {
    global noise_seed_base figures
    dict set figures($k) before [threshold_or_fail 32]
    set state [trim::start]
    set trial 0
    set kept_trial ""
    set codes {}
    set counts {}
    while {![dict get $state done]} {
        set code [dict get $state trial]
        set draws($trial) [mismatch::normals [expr {$noise_seed_base + 16 * $k + $trial}] $trim::samples]
        if {[dict get $state refining]} {
            set kept_code [lindex $codes $kept_trial]
            set kept [trial_count $kept_code $draws($kept_trial)]
            lset counts $kept_trial $kept
            dict set state kept $kept
            set ones [trial_count $code $draws($trial)]
            lappend counts $ones
        } else {
            lassign [trial_keep $code $draws($trial)] ones exact
            lappend counts [expr {$exact ? $ones : ($ones ? ">32" : "<33")}]
            if {$ones > $trim::samples / 2} {
                set kept_trial $trial
            }
        }
        lappend codes $code
        set state [trim::advance $state $ones]
        incr trial
    }
    set final [dict get $state code]
    dict set figures($k) after [threshold_or_fail $final]
    dict set figures($k) code $final
    dict set figures($k) flagged [dict get $state flagged]
    dict set figures($k) codes $codes
    dict set figures($k) ones $counts

    # CALIBRATION CHECK
    # The kept code and its neighbours with cal set and the pad toggling.
    set search [expr {[dict get $figures($k) after] < 0}]
    set cal {}
    foreach code [list [expr {$final - 1}] $final [expr {$final + 1}]] {
        if {$code < 0 || $code > 63} {
            lappend cal none
            continue
        }
        set decisions [run_cycles $code 1 [lrepeat [expr {1 + $::cal_counted}] 0.0]]
        lappend cal [lrange $decisions 1 end]
    }
    if {[catch {trim::cal_disagreements $search {*}$cal} wrong]} {
        fail "seed $k: $wrong"
    }
    dict set figures($k) search $search
    dict set figures($k) cal $cal
    dict set figures($k) cal_wrong $wrong
    return {}
}

# NOMINAL DEVICE
# Once a corner. At code 0 the nominal slicer can read 1 with sin at ground,
# so the bottom of the pad range is tried first and stands in for the
# threshold when it reads 1.
proc nominal_work {} {
    global nominal pad_limit grid_limit
    dict set nominal 32 [threshold_or_fail 32]
    dict set nominal 63 [threshold_or_fail 63]
    if {[decide 0 [expr {-$grid_limit}]]} {
        dict set nominal 0 [expr {-$pad_limit}]
        dict set nominal code0_bound 1
    } else {
        dict set nominal 0 [threshold_or_fail 0]
        dict set nominal code0_bound 0
    }
    return {}
}

set nominal [dict create]
set retries 0
set jobs [list [list nominal slicer {} nominal_work]]
foreach k $seeds {
    set figures($k) [dict create]
    lappend jobs [list seed_$cell_of($k) $cell_of($k) $include_of($k) [list seed_work $k]]
}
run_jobs $jobs

# FIGURES
set csv [open [file join $dir slicer_offsets.csv] w]
puts $csv "seed,code,flagged,offset_before_mv,residual_mv,trial_codes,ones,cal_below,cal_kept,cal_above,cal_disagreements,cycles,cpu_s"
set residual_max 0.0
set before_max 0.0
set flagged 0
set sum 0.0
set cal_seeds 0
set cycles 0
foreach k $seeds {
    set offset [expr {1000 * [dict get $figures($k) before]}]
    set residual [expr {1000 * [dict get $figures($k) after]}]
    set residual_max [expr {max($residual_max, abs($residual))}]
    set before_max [expr {max($before_max, abs($offset))}]
    set sum [expr {$sum + $offset}]
    incr flagged [dict get $figures($k) flagged]
    if {[dict get $figures($k) cal_wrong]} {
        incr cal_seeds
    }
    set session seed_$cell_of($k)
    incr cycles $cycles_of($session)
    lassign [dict get $figures($k) cal] below kept above
    puts $csv [format "%d,%d,%d,%.4f,%.4f,%s,%s,%s,%s,%s,%d,%d,%.1f" [expr {$mismatch_seed_base + $k}] [dict get $figures($k) code] \
        [dict get $figures($k) flagged] $offset $residual [dict get $figures($k) codes] [dict get $figures($k) ones] \
        [join $below {}] [join $kept {}] [join $above {}] [dict get $figures($k) cal_wrong] $cycles_of($session) $cpu_of($session)]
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
puts "cal_disagreeing_seeds = $cal_seeds"
puts "seeds = $seed_count"
puts "nominal_cpu_s = [format %.1f $cpu_of(nominal)]"
puts "step_retries = $retries"
puts "cycles_per_seed = [format %.1f [expr {double($cycles) / $seed_count}]]"
puts "cpu_s_per_seed = [format %.1f [expr {$spice::cpu / $seed_count}]]"
