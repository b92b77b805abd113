namespace eval spice {
    variable folder ""
    variable includes {}
    variable cpu 0.0
    variable limit 3
    variable store ""
    variable reused 0.0
}

# RUN ONE DECK
# Writes NAME.sp in the run folder, runs ngspice in batch and returns the
# log. Any sign of a failed run is an error, since ngspice can abort with
# exit code 0. The CPU time of every run adds up in spice::cpu.
proc spice::run {name body} {
    variable folder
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

proc spice::run_decks {names} {
    variable store
    if {$store eq ""} {
        return [launch $names]
    }
    set todo {}
    set waiting {}
    foreach name $names {
        set key [deck_key $name]
        if {[fetch $name $key]} continue
        if {[claim $key]} {
            lappend todo $name $key
        } else {
            lappend waiting $name $key
        }
    }
    try {
        if {[llength $todo] > 0} {
            set seconds [launch [dict keys $todo]]
            dict for {name key} $todo {
                if {![catch {check_log $name}]} {
                    publish $name $key [expr {$seconds / [dict size $todo]}]
                }
            }
        }
    } finally {
        dict for {name key} $todo {
            file delete -force [file join $store $key.lock]
        }
    }
    dict for {name key} $waiting {
        while {![fetch $name $key]} {
            if {![holder_alive $key]} {
                launch [list $name]
                break
            }
            after 2000
        }
    }
}

proc spice::launch {names} {
    variable folder
    variable cpu
    set commands {}
    foreach name $names {
        lappend commands "ngspice -b [file join $folder $name.sp] > [file join $folder $name.log] 2>&1 & started=\"\$started \$!\";"
    }
    set script "started=; [join $commands { }] status=0; for job in \$started; do wait \$job || status=1; done; times; exit \$status"
    if {[catch {exec sh -c $script} output]} {
        set first [lindex [split $output \n] 0]
        error "ngspice failed on [join $names {, }]: $first"
    }
    set seconds [child_cpu $output]
    set cpu [expr {$cpu + $seconds}]
    return $seconds
}

# SHARED RESULTS
# The lane and model benches run the same characterisation decks at a corner.
# With a store folder set, a deck's log and data files are kept under a key
# made of its text (run folder left out), every file it includes, read
# recursively, and ngspice's start-up file, so a second bench reads them
# back instead of running the deck again. A deck that another bench is
# running is waited for. The CPU of a reused run still counts in cpu, and
# also in reused.
proc spice::deck_key {name} {
    variable folder
    global env
    set deck [file join $folder $name.sp]
    set text [string map [list [file normalize $folder] @RUN@] [read_file $deck]]
    set parts [list $text]
    foreach path [included $deck] {
        lappend parts [file_digest $path]
    }
    if {[info exists env(SPICE_USERINIT_DIR)]} {
        set init [file join $env(SPICE_USERINIT_DIR) .spiceinit]
        if {[file exists $init]} {
            lappend parts [file_digest $init]
        }
    }
    lappend parts [exec ngspice -v]
    return [text_digest [join $parts \n]]
}

proc spice::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Every file a deck includes, its own includes after it, each once.
proc spice::included {path {seen {}}} {
    foreach line [split [read_file $path] \n] {
        if {![regexp -nocase {^\s*\.(include|inc|lib)\s+("[^"]+"|'[^']+'|\S+)} $line -> kind target]} continue
        set target [string trim $target {"'}]
        if {[file pathtype $target] ne "absolute"} {
            set target [file join [file dirname $path] $target]
        }
        set target [file normalize $target]
        if {$target in $seen} continue
        if {![file readable $target]} {
            error "spice: $path includes $target, which cannot be read"
        }
        lappend seen $target
        set seen [included $target $seen]
    }
    return $seen
}

# Comment lines are left out, since signoff heads each bench's copy of the
# cells with the bench's name.
proc spice::file_digest {path} {
    set lines [lmap line [split [read_file $path] \n] { expr {[string match {\**} [string trimleft $line]] ? [continue] : $line} }]
    return [text_digest [join $lines \n]]
}

proc spice::text_digest {text} {
    return [lindex [exec sha256sum << $text] 0]
}

# Files a deck writes with wrdata, by name in the run folder.
proc spice::written {name} {
    variable folder
    set files {}
    foreach line [split [read_file [file join $folder $name.sp]] \n] {
        if {[regexp {^\s*wrdata\s+(\S+)} $line -> path]} {
            if {[file normalize [file dirname $path]] ne [file normalize $folder]} {
                error "spice: $name.sp writes $path outside its run folder"
            }
            lappend files [file tail $path]
        }
    }
    return $files
}

proc spice::claim {key} {
    variable store
    file mkdir $store
    if {[catch {open [file join $store $key.lock] {WRONLY CREAT EXCL}} handle]} {
        return 0
    }
    puts $handle [pid]
    close $handle
    return 1
}

proc spice::holder_alive {key} {
    variable store
    if {[catch {read_file [file join $store $key.lock]} text]} {
        return 0
    }
    set holder [string trim $text]
    return [expr {[string is integer -strict $holder] && [file exists /proc/$holder]}]
}

proc spice::publish {name key seconds} {
    variable folder
    variable store
    set part [file join $store $key.part[pid]]
    file delete -force $part
    file mkdir $part
    file copy [file join $folder $name.log] [file join $part deck.log]
    foreach file [written $name] {
        file copy [file join $folder $file] [file join $part $file]
    }
    set handle [open [file join $part cpu] w]
    puts $handle $seconds
    close $handle
    if {[catch {file rename $part [file join $store $key]}]} {
        file delete -force $part
    }
}

proc spice::fetch {name key} {
    variable folder
    variable store
    variable cpu
    variable reused
    set entry [file join $store $key]
    if {![file isdirectory $entry]} {
        return 0
    }
    set seconds [string trim [read_file [file join $entry cpu]]]
    file copy -force [file join $entry deck.log] [file join $folder $name.log]
    foreach file [written $name] {
        file copy -force [file join $entry $file] [file join $folder $file]
    }
    set cpu [expr {$cpu + $seconds}]
    set reused [expr {$reused + $seconds}]
    return 1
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

# MERGED COPY OF A CELL
# COUNT instances of a cell that hold the same static state load their inputs
# exactly as one copy with every multiplier raised COUNT times. ngspice does
# not hand an instance multiplier down to OSDI devices, so the copy carries
# it on each element line.
proc spice::merged_cell {netlist cell count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "merged cell: '$count' is not a count of 1 or more"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set name ${cell}_x$count
    set lines {}
    set inside 0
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
            lappend lines ".ends $name"
            return [join $lines \n]
        }
        if {$first eq "" || [string index $first 0] eq "*"} continue
        if {[string first [string index $first 0] nmrc] < 0} {
            error "merged cell: $cell holds '[lindex $words 0]', which a multiplier would not scale"
        }
        set index [lsearch -regexp -nocase $words {^m=}]
        if {$index < 0} {
            lappend words m=$count
        } else {
            set value [string range [lindex $words $index] 2 end]
            if {![string is double -strict $value] || $value <= 0} {
                error "merged cell: '[lindex $words $index]' in $cell is not a plain multiplier"
            }
            lset words $index m=[expr {$value * $count}]
        }
        lappend lines [join $words { }]
    }
    error [expr {$inside ? "merged cell: $cell has no .ends in $netlist" : "merged cell: no cell $cell in $netlist"}]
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
