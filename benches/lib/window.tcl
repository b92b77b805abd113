namespace eval window {}

# TX_WORD BUDGET FROM AN SDC
# Reads the two lines that set tx_word_earliest_ps and tx_word_latest_ps.
# Each must be set exactly once to a plain number, and the earliest change
# must come before the latest.
proc window::sdc_budget {path} {
    if {![file readable $path]} {
        error "window: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set budget {}
    foreach name {tx_word_earliest_ps tx_word_latest_ps} {
        set lines [regexp -all -inline -line "^\\s*set\\s+$name\\M.*$" $text]
        if {[llength $lines] == 0} {
            error "window: no line sets $name in $path"
        }
        if {[llength $lines] > 1} {
            error "window: $name is set [llength $lines] times in $path"
        }
        set line [string trim [lindex $lines 0]]
        regsub {\s*;\s*#.*$} $line "" statement
        if {![regexp "^set\\s+$name\\s+(\\S+)$" $statement -> value]
            || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "window: '$line' in $path does not set $name to a number"
        }
        dict set budget [string map {tx_word_ "" _ps ""} $name] [expr {double($value)}]
    }
    if {[dict get $budget earliest] >= [dict get $budget latest]} {
        error "window: $path allows tx_word from [dict get $budget earliest] to [dict get $budget latest] ps, an empty window"
    }
    return $budget
}

proc window::same_budget {first second} {
    foreach key {earliest latest} {
        if {[dict get $first $key] != [dict get $second $key]} {
            error "window: the SDCs differ on tx_word's $key change ([dict get $first $key] and [dict get $second $key] ps)"
        }
    }
}

# STAIRCASE
# Offsets from start towards stop in steps of step, both ends included
# where the step lands on them.
proc window::staircase {start stop step} {
    if {$step <= 0} {
        error "window: step $step is not positive"
    }
    set count [expr {int(floor(abs($stop - $start) / $step + 1e-9)) + 1}]
    set sign [expr {$stop >= $start ? 1 : -1}]
    set offsets {}
    for {set n 0} {$n < $count} {incr n} {
        lappend offsets [expr {$start + $sign * $n * $step}]
    }
    return $offsets
}

# PASSING SPAN OF A STAIRCASE
# offsets run from inside the window outwards and flags say whether each
# passed. Returns the last offset that passed before the first failure and
# that failure. Passes beyond a failure do not count, because a word taken
# on the wrong edge shifts every later word.
proc window::span {offsets flags} {
    if {[llength $offsets] == 0 || [llength $offsets] != [llength $flags]} {
        error "window: [llength $offsets] offsets but [llength $flags] results"
    }
    set last ""
    foreach offset $offsets flag $flags {
        if {$flag ni {0 1}} {
            error "window: result '$flag' is neither 0 nor 1"
        }
        if {!$flag} {
            return [list $last $offset]
        }
        set last $offset
    }
    return [list $last ""]
}

# SEARCH FOR BOTH EDGES
# probe is a command prefix called with a list of segments, each a kind
# (nominal, early or late), its offsets (one word change each) and its
# pattern (prbs, or flip for words that flip every bit at every change);
# it returns one list of 0 or 1 per segment. A locating run steps each edge
# outwards by step in a flip staircase; a staircase that never fails, or
# fails at once, moves outwards or inwards by its own length. A confirming
# run then holds each edge guard inside its last pass for words PRBS
# changes in a row. A side that fails there moves inwards by one step and
# is run again alone.
proc window::search {probe nominal early late step guard words {tries 3}} {
    foreach {name range} [list early $early late $late] {
        lassign $range inner outer
        if {$name eq "early" ? $outer >= $inner : $outer <= $inner} {
            error "window: the $name staircase runs from $inner to $outer, towards the nominal offset"
        }
        if {$name eq "early" ? $inner >= $nominal : $inner <= $nominal} {
            error "window: the $name staircase starts at $inner, beyond the nominal offset $nominal"
        }
    }
    if {$step <= 0 || $guard < 0} {
        error "window: step $step and guard $guard must be positive"
    }
    set runs 0
    set found {early "" late ""}
    set ranges [dict create early $early late $late]
    for {set try 0} {$try < $tries} {incr try} {
        set segments [list [list nominal [lrepeat 8 $nominal] prbs]]
        foreach side {early late} {
            if {[dict get $found $side] ne ""} continue
            lassign [dict get $ranges $side] inner outer
            lappend segments [list $side [staircase $inner $outer $step] flip] [list nominal [lrepeat 2 $nominal] prbs]
        }
        if {[llength $segments] == 1} break
        set results [{*}$probe $segments]
        incr runs
        check_results $segments $results
        foreach segment $segments result $results {
            lassign $segment kind offsets
            if {$kind eq "nominal"} continue
            lassign [span $offsets $result] last failed
            lassign [dict get $ranges $kind] inner outer
            set length [expr {abs($outer - $inner)}]
            set sign [expr {$kind eq "early" ? -1 : 1}]
            if {$last eq ""} {
                set inner [expr {$inner - $sign * $length}]
                set outer [expr {$outer - $sign * $length}]
                if {$kind eq "early" ? $inner >= $nominal : $inner <= $nominal} {
                    error "window: the $kind side fails between the nominal offset and $outer"
                }
                dict set ranges $kind [list $inner $outer]
            } elseif {$failed eq ""} {
                dict set ranges $kind [list [expr {$outer + $sign * $step}] [expr {$outer + $sign * ($length + $step)}]]
            } else {
                dict set found $kind [list [expr {$last - $sign * $guard}] $failed]
            }
        }
    }
    foreach side {early late} {
        if {[dict get $found $side] eq ""} {
            error "window: no $side edge found in $tries locating runs"
        }
        lassign [dict get $found $side] pass
        if {$side eq "early" ? $pass >= $nominal : $pass <= $nominal} {
            error "window: the $side edge lies within the guard of the nominal offset"
        }
    }

    set confirmed {}
    for {set try 0} {$try < $tries} {incr try} {
        set sides [lmap side {early late} { expr {[dict exists $confirmed $side] ? [continue] : $side} }]
        if {[llength $sides] == 0} break
        set segments [list [list nominal [lrepeat 3 $nominal] prbs]]
        set places {}
        foreach side $sides {
            lappend places [llength $segments]
            lappend segments [list $side [lrepeat $words [lindex [dict get $found $side] 0]] prbs] \
                [list nominal [lrepeat 2 $nominal] prbs]
        }
        set results [{*}$probe $segments]
        incr runs
        check_results $segments $results
        foreach side $sides place $places {
            lassign [dict get $found $side] pass
            if {0 ni [lindex $results $place]} {
                dict set confirmed $side $runs
                continue
            }
            set next [expr {$pass + ($side eq "early" ? $step : -$step)}]
            if {$side eq "early" ? $next >= $nominal : $next <= $nominal} {
                error "window: the $side side fails up to the nominal offset"
            }
            dict set found $side [list $next $pass]
        }
    }
    if {[dict size $confirmed] < 2} {
        error "window: the edges did not hold for $words words in $tries confirming runs"
    }
    lassign [dict get $found early] earlyPass earlyFail
    lassign [dict get $found late] latePass lateFail
    return [dict create early $earlyPass early_fail $earlyFail early_run [dict get $confirmed early] \
        late $latePass late_fail $lateFail late_run [dict get $confirmed late] \
        resolution [expr {max(abs($earlyFail - $earlyPass), abs($lateFail - $latePass))}] runs $runs]
}

proc window::check_results {segments results} {
    if {[llength $results] != [llength $segments]} {
        error "window: the probe gave [llength $results] results for [llength $segments] segments"
    }
    foreach segment $segments result $results {
        lassign $segment kind offsets
        if {[llength $result] != [llength $offsets]} {
            error "window: the probe gave [llength $result] results for [llength $offsets] $kind words"
        }
        if {$kind eq "nominal" && 0 in $result} {
            error "window: words fail at the nominal offset [lindex $offsets 0]"
        }
    }
}

# CHANGES AFTER THEIR CLOCK EDGE
# Each change's delay after the last rising edge before it. Changes before
# the first edge are passed over; one a whole period or more after its edge
# means a missing edge, and fails.
proc window::after_edges {edges changes period} {
    foreach value [concat $edges $changes [list $period]] {
        if {![string is double -strict $value]} {
            error "window: '$value' is not a time"
        }
    }
    if {$period <= 0} {
        error "window: period $period is not positive"
    }
    if {$edges ne [lsort -real $edges]} {
        error "window: the clock edges are not in time order"
    }
    set offsets {}
    foreach change $changes {
        set index [lsearch -sorted -real -bisect $edges $change]
        if {$index < 0} continue
        set offset [expr {$change - [lindex $edges $index]}]
        if {$offset >= $period} {
            error "window: a change [format %.1f [expr {$offset * 1e12}]] ps after the last clock edge"
        }
        lappend offsets $offset
    }
    return $offsets
}

# MARGINS AGAINST THE BUDGET
# The measured window must start no later than the earliest change the
# budget allows and end no earlier than the latest.
proc window::margins {budget early late} {
    if {$early >= $late} {
        error "window: the window runs from $early to $late, which is empty or reversed"
    }
    set earlyMargin [expr {[dict get $budget earliest] - $early}]
    set lateMargin [expr {$late - [dict get $budget latest]}]
    return [dict create early $earlyMargin late $lateMargin worst [expr {min($earlyMargin, $lateMargin)}]]
}
