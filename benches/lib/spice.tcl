namespace eval spice {
    variable folder ""
    variable includes {}
    variable cpu 0.0
    variable limit 1
    variable decks {}
}

# RUN ONE DECK
# Writes NAME.sp in the run folder, runs ngspice in batch and returns the
# log. Any sign of a failed run is an error, since ngspice can abort with
# exit code 0. The CPU time of every run adds up in spice::cpu.
proc spice::run {name body} {
    write_deck $name $body
    run_decks [list $name]
    return [check_log $name]
}

# CPU OF CHILD PROCESSES
# The shell's times builtin prints its own user and system time, then its
# children's, from getrusage.
proc spice::child_cpu {text} {
    set lines [lmap line [split [string trim $text] \n] { expr {[string trim $line] eq "" ? [continue] : $line} }]
    set last [lindex $lines end]
    if {![regexp {^\s*(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s\s*$} $last -> userMinutes user systemMinutes system]} {
        error "spice: no CPU times in '$last'"
    }
    return [expr {60 * $userMinutes + $user + 60 * $systemMinutes + $system}]
}

# Each deck runs in its own subshell, whose times line gives that deck's CPU
# alone; the seconds add up in cpu and, by deck name, in decks.
proc spice::run_decks {names} {
    variable folder
    variable cpu
    variable decks
    set commands {}
    foreach name $names {
        set base [file join $folder $name]
        file delete -force $base.cpu
        lappend commands "(ngspice -b $base.sp > $base.log 2>&1; status=\$?; times > $base.cpu; exit \$status) & started=\"\$started \$!\";"
    }
    set script "started=; [join $commands { }] status=0; for job in \$started; do wait \$job || status=1; done; exit \$status"
    set failed [catch {exec sh -c $script} output]
    foreach name $names {
        set path [file join $folder $name.cpu]
        if {![file readable $path]} {
            error "ngspice left no CPU time for $name.sp"
        }
        set seconds [child_cpu [read_file $path]]
        set cpu [expr {$cpu + $seconds}]
        dict set decks $name [expr {[dict exists $decks $name] ? [dict get $decks $name] + $seconds : $seconds}]
    }
    if {$failed} {
        error "ngspice failed on [join $names {, }]: [lindex [split $output \n] 0]"
    }
}

proc spice::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spice::write_deck {name body} {
    variable folder
    variable includes
    set handle [open [file join $folder $name.sp] w]
    puts $handle "* $name"
    puts $handle ".options klu"
    foreach path $includes {
        puts $handle ".include \"$path\""
    }
    puts $handle $body
    puts $handle ".end"
    close $handle
}

proc spice::check_log {name} {
    variable folder
    set log [file join $folder $name.log]
    if {![file readable $log]} {
        error "ngspice left no log for $name.sp"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {
        {(?m)^\s*(Error|ERROR|Fatal|FATAL)\b.*$}
        {(?m)^.*[Ee]rror:.*$}
        {(?m)^.*simulation\(s\) aborted.*$}
        {(?m)^.*Timestep too small.*$}
        {(?m)^.*no such vector.*$}
        {(?m)^.*is not available or has zero length.*$}
    } {
        if {[regexp $pattern $text line]} {
            error "ngspice reported '[string trim $line]' in $name.sp; see $log"
        }
    }
    if {![regexp {Total analysis time|No. of Data Rows} $text]} {
        error "ngspice ran no analysis in $name.sp; see $log"
    }
    return $text
}

# PIECEWISE-LINEAR BIT SOURCE
# One value per slot starting at start, with the given edge time.
proc spice::pwl_bits {bits start slot edge high} {
    set points [list 0 [expr {[lindex $bits 0] ? $high : 0}]]
    set last [lindex $bits 0]
    set index 0
    foreach bit $bits {
        if {$bit != $last} {
            set at [expr {$start + $index * $slot}]
            lappend points [format %.4e $at] [expr {$last ? $high : 0}]
            lappend points [format %.4e [expr {$at + $edge}]] [expr {$bit ? $high : 0}]
            set last $bit
        }
        incr index
    }
    return "pwl([join $points { }])"
}

# PWL AT GIVEN CHANGE TIMES
proc spice::pwl_steps {times values edge} {
    set points [list 0 [lindex $values 0]]
    set last [lindex $values 0]
    foreach time $times value $values {
        if {$value != $last} {
            lappend points [format %.4e $time] $last [format %.4e [expr {$time + $edge}]] $value
            set last $value
        }
    }
    return "pwl([join $points { }])"
}

# RUN SEVERAL DECKS
# One ngspice process and one thread each, at most limit at once.
proc spice::run_many {names bodies} {
    variable limit
    foreach name $names body $bodies {
        write_deck $name $body
    }
    for {set first 0} {$first < [llength $names]} {incr first $limit} {
        run_decks [lrange $names $first [expr {$first + $limit - 1}]]
    }
    foreach name $names {
        check_log $name
    }
}

# ELEMENT LINE SCALED
# The element's multiplier raised COUNT times, or m=COUNT where it has none.
proc spice::scaled {words count who cell} {
    set index [lsearch -regexp -nocase $words {^m=}]
    if {$index < 0} {
        return [concat $words m=$count]
    }
    set value [string range [lindex $words $index] 2 end]
    if {![string is double -strict $value] || $value <= 0} {
        error "$who: '[lindex $words $index]' in $cell is not a plain multiplier"
    }
    return [lreplace $words $index $index m=[expr {$value * $count}]]
}

# MERGED COPY OF A CELL
# COUNT instances of a cell that hold the same static state load their inputs
# exactly as one copy with every multiplier raised COUNT times. ngspice does
# not hand an instance multiplier down to OSDI devices, so the copy carries
# it on each element line.
proc spice::merged_cell {netlist cell count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "merged cell: '$count' is not a count of 1 or more"
    }
    lassign [cell_lines $netlist $cell "merged cell"] header body
    set name ${cell}_x$count
    set lines [list [join [lreplace $header 1 1 $name] { }]]
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set words [scaled $words $count "merged cell" $cell]
        lappend lines [join $words { }]
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# CLOCK PINS OF A LEVEL
# Counts the dff and dlat instances of a hand-written level by the net on
# their clock pin, as a dict of {cell net} to count.
proc spice::clock_pins {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set pins {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set cell [string tolower [lindex $words end]]
        if {![dict exists {dff 8 dlat 7} $cell]} continue
        set size [dict get {dff 8 dlat 7} $cell]
        if {[llength $words] != $size} {
            error "clock pins: '[lindex $words 0]' in $path has [expr {[llength $words] - 2}] ports, not [expr {$size - 2}]"
        }
        dict incr pins [list $cell [lindex $words 2]]
    }
    if {[dict size $pins] == 0} {
        error "clock pins: no dff or dlat in $path"
    }
    return $pins
}

# ELEMENT LINES OF A CELL
# The .subckt line's words and the cell's element lines, continuations
# joined. Only transistors, resistors and capacitors can be followed.
proc spice::cell_lines {netlist cell who} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set header ""
    set ended 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$header eq ""} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                set header $words
            }
            continue
        }
        if {$first eq ".ends"} {
            set ended 1
            break
        }
        if {$first eq "" || [string index $first 0] eq "*"} continue
        if {[string first [string index $first 0] nmrc] < 0} {
            error "$who: $cell holds '[lindex $words 0]', which the $who cannot follow"
        }
        lappend lines $line
    }
    if {$header eq ""} {
        error "$who: no cell $cell in $netlist"
    }
    if {!$ended} {
        error "$who: $cell has no .ends in $netlist"
    }
    return [list $header $lines]
}

# TRIMMED COPY OF A CELL
# Keeps what drives the given ports, back to the cell's inputs, and STAGES
# stages of load beyond it. A load stage is every transistor whose gate sits
# on a kept net, with all that drives its output in turn. The gates on the
# last stage's outputs are left out. Ports are kept as they are, so the copy
# replaces the cell in an instance line.
proc spice::trimmed_cell {netlist cell ports rails stages} {
    if {![string is integer -strict $stages] || $stages < 1} {
        error "trimmed cell: '$stages' is not a count of 1 or more"
    }
    lassign [cell_lines $netlist $cell "trimmed cell"] header lines

    # ELEMENTS
    # A transistor's channel is its drain and source; a resistor's or a
    # capacitor's is both its ends. Gates are empty for these.
    set channels {}
    set gates {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase {[nm]*} [lindex $words 0]]} {
            lappend channels [list [lindex $words 1] [lindex $words 3]]
            lappend gates [lindex $words 2]
        } else {
            lappend channels [lrange $words 1 2]
            lappend gates ""
        }
    }
    foreach port [concat $ports $rails] {
        if {$port ni [lrange $header 2 end]} {
            error "trimmed cell: $cell has no port $port"
        }
    }

    # DRIVING CONE, THEN EACH LOAD STAGE WITH ITS OWN CONE
    set kept [lrepeat [llength $lines] 0]
    set nets [dict create]
    foreach port $ports { dict set nets $port 1 }
    for {set stage 0} {$stage <= $stages} {incr stage} {
        if {$stage > 0} {
            set loads {}
            foreach channel $channels gate $gates keep $kept index [lsearch -all $kept *] {
                if {!$keep && $gate ne "" && [dict exists $nets $gate]} {
                    lappend loads $index
                }
            }
            foreach index $loads {
                lset kept $index 1
                foreach net [lindex $channels $index] {
                    if {$net ni $rails} { dict set nets $net 1 }
                }
            }
        }
        set grown 1
        while {$grown} {
            set grown 0
            foreach channel $channels gate $gates keep $kept index [lsearch -all $kept *] {
                if {$keep} continue
                if {![dict exists $nets [lindex $channel 0]] && ![dict exists $nets [lindex $channel 1]]} continue
                lset kept $index 1
                set grown 1
                foreach net [concat $channel $gate] {
                    if {$net ni $rails} { dict set nets $net 1 }
                }
            }
        }
    }

    set name ${cell}_trimmed
    set copy [list [join [lreplace $header 1 1 $name] { }]]
    foreach line $lines keep $kept {
        if {$keep} { lappend copy $line }
    }
    lappend copy ".ends $name"
    return [join $copy \n]
}

# COPY OF A LEVEL
# A hand-written level under a new name, with the cells of its instances
# swapped as the dict says.
proc spice::level_copy {path cell name swaps} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set lines {}
    set inside 0
    set used {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                lappend lines [join [lreplace $words 1 1 $name] { }]
            }
            continue
        }
        if {$first eq ".ends"} {
            foreach from [dict keys $swaps] {
                if {$from ni $used} {
                    error "level copy: $cell in $path has no instance of $from"
                }
            }
            lappend lines ".ends $name"
            return [join $lines \n]
        }
        if {$first eq "" || [string index $first 0] eq "*"} continue
        if {[string index $first 0] eq "x" && [dict exists $swaps [lindex $words end]]} {
            lappend used [lindex $words end]
            lset words end [dict get $swaps [lindex $words end]]
        }
        lappend lines [join $words { }]
    }
    error [expr {$inside ? "level copy: $cell has no .ends in $path" : "level copy: no cell $cell in $path"}]
}

# SHARED STATIC PART OF A CELL
# Cells that hold the same static inputs, such as equal trims, can share the
# part that drives the given inner nets from those inputs: one copy with
# every multiplier raised COUNT times drives the nets of all of them, which
# loads the inputs and holds the nets as COUNT copies would. The shared part
# may reach the cell's ports only at gates and on the rails. Returns the rest
# of the cell as NAME_core and the shared part as NAME_shared_xCOUNT, both
# with the cell's ports followed by the nets.
proc spice::shared_part {netlist cell nets rails count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "shared part: '$count' is not a count of 1 or more"
    }
    lassign [cell_lines $netlist $cell "shared part"] header text
    set lines [lmap line $text { regexp -all -inline {\S+} $line }]
    set ports [lrange $header 2 end]
    foreach net $nets {
        if {$net in $ports} {
            error "shared part: $net is a port of $cell"
        }
    }

    # DRIVING CONE OF THE NETS, STOPPED AT THE PORTS
    set needed [dict create]
    foreach net $nets { dict set needed $net 1 }
    set shared [lrepeat [llength $lines] 0]
    set grown 1
    while {$grown} {
        set grown 0
        set index -1
        foreach words $lines {
            incr index
            if {[lindex $shared $index]} continue
            set kind [string tolower [string index [lindex $words 0] 0]]
            set channel [expr {$kind in {n m} ? [list [lindex $words 1] [lindex $words 3]] : [lrange $words 1 2]}]
            if {![dict exists $needed [lindex $channel 0]] && ![dict exists $needed [lindex $channel 1]]} continue
            lset shared $index 1
            set grown 1
            set terminals [expr {$kind in {n m} ? [lrange $words 1 3] : $channel}]
            foreach net $terminals {
                if {$net ni $ports} { dict set needed $net 1 }
            }
        }
    }

    # Any inner net of the shared part that the rest still uses must be
    # among the nets, or the two parts would not join.
    set core {}
    set drive {}
    foreach words $lines keep $shared {
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$keep} {
            set channel [expr {$kind in {n m} ? [list [lindex $words 1] [lindex $words 3]] : [lrange $words 1 2]}]
            foreach net $channel {
                if {$net in $ports && $net ni $rails} {
                    error "shared part: [lindex $words 0] of $cell drives port $net"
                }
            }
        }
        if {!$keep} {
            set terminals [expr {$kind in {n m} ? [lrange $words 1 4] : [lrange $words 1 2]}]
            foreach net $terminals {
                if {[dict exists $needed $net] && $net ni $nets} {
                    error "shared part: $net of $cell is used on both sides; name it among the nets"
                }
            }
            lappend core [join $words { }]
            continue
        }
        set words [scaled $words $count "shared part" $cell]
        lappend drive [join $words { }]
    }
    if {[llength $drive] == 0} {
        error "shared part: nothing in $cell drives [join $nets {, }]"
    }
    set all [concat $ports $nets]
    return [list [join [concat [list ".subckt ${cell}_core [join $all { }]"] $core [list ".ends ${cell}_core"]] \n] \
        [join [concat [list ".subckt ${cell}_shared_x$count [join $all { }]"] $drive [list ".ends ${cell}_shared_x$count"]] \n]]
}
