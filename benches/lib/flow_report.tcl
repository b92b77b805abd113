namespace eval flow_report {}

proc flow_report::number {what value} {
    if {![string is double -strict $value] || [string tolower $value] in {inf -inf +inf nan -nan}} {
        error "flow_report: $what is '$value', not a finite number"
    }
    return $value
}

# METRICS
# One numeric field of the flow's metrics JSON, by its full key.
proc flow_report::metric {text key} {
    set pattern "\"[string map {. \\. ( \\( ) \\) : \\:} $key]\"\\s*:\\s*(\[^,\}\\s\]+)"
    set values [regexp -all -inline -- $pattern $text]
    if {[llength $values] == 0} {
        error "flow_report: no metric $key"
    }
    if {[llength $values] > 2} {
        error "flow_report: metric $key appears [expr {[llength $values] / 2}] times"
    }
    return [number "metric $key" [string trim [lindex $values 1] \"]]
}

# WORST SLACK
# report_worst_slack prints "worst slack max VALUE" (setup) or "worst slack
# min VALUE" (hold) in the command units.
proc flow_report::worst_slack {text side} {
    if {$side ni {max min}} {
        error "flow_report: side must be max or min, not '$side'"
    }
    set found [regexp -all -inline -line -- "^worst slack $side (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "flow_report: expected one 'worst slack $side' line, found [expr {[llength $found] / 2}]"
    }
    return [number "worst $side slack" [lindex $found 1]]
}

# SESSION LINES
# A value the timing session prints itself, as "norvane NAME VALUE".
proc flow_report::tagged {text name} {
    set found [regexp -all -inline -line -- "^norvane [string map {. \\.} $name] (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "flow_report: expected one '$name' line, found [expr {[llength $found] / 2}]"
    }
    return [number $name [lindex $found 1]]
}

# DERATE
# The smallest on-chip-variation margin, in percent, over cell and net delays
# and over the early and late sides, from the set_timing_derate commands of a
# written SDC. A command that names no delay type or path type covers them
# all, and a later command replaces an earlier one. Derates on named objects
# are left out, because only a global derate covers every path. A side that
# no command sets counts as no derate at all.
proc flow_report::derate_pct {text} {
    set text [string map [list "\\\n" " "] $text]
    set factors {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "set_timing_derate *" $line]} continue
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        set delays {}
        set paths {}
        set sides {}
        set value ""
        set objects 0
        foreach word $words {
            switch -- $word {
                -cell_delay { lappend delays cell }
                -net_delay { lappend delays net }
                -cell_check { lappend delays check }
                -data { lappend paths data }
                -clock { lappend paths clock }
                -early { lappend sides early }
                -late { lappend sides late }
                -rise - -fall {}
                default {
                    if {[string match -* $word]} {
                        error "flow_report: unknown derate option '$word' in '$line'"
                    }
                    if {$value eq ""} {
                        set value [number "derate" $word]
                    } else {
                        set objects 1
                    }
                }
            }
        }
        if {$value eq ""} {
            error "flow_report: no factor in '$line'"
        }
        if {[llength $sides] != 1} {
            error "flow_report: '$line' must name exactly one of -early and -late"
        }
        if {$objects} continue
        if {[llength $delays] == 0} { set delays {cell net} }
        if {[llength $paths] == 0} { set paths {data clock} }
        foreach delay $delays {
            foreach path $paths {
                dict set factors $delay,$path,[lindex $sides 0] $value
            }
        }
    }

    set margins {}
    foreach delay {cell net} {
        foreach path {data clock} {
            foreach side {early late} {
                if {![dict exists $factors $delay,$path,$side]} {
                    return 0.0
                }
                set factor [dict get $factors $delay,$path,$side]
                lappend margins [expr {$side eq "late" ? $factor - 1.0 : 1.0 - $factor}]
            }
        }
    }
    return [expr {100.0 * [tcl::mathfunc::min {*}$margins]}]
}

# STAGE TIME
# Wall seconds of one flow step, from the line that the flow's logs end with:
# "Elapsed time: 1:00.31[h:]min:sec. CPU time: ..." (hours are optional).
proc flow_report::elapsed_s {text} {
    set found [regexp -all -inline -line -- {^Elapsed time: ([0-9:.]+)\[h:\]min:sec} $text]
    if {[llength $found] != 2} {
        error "flow_report: expected one 'Elapsed time' line, found [expr {[llength $found] / 2}]"
    }
    set fields [split [lindex $found 1] :]
    if {[llength $fields] ni {2 3}} {
        error "flow_report: elapsed time '[lindex $found 1]' is not \[h:\]min:sec"
    }
    set seconds 0.0
    foreach field $fields {
        set seconds [expr {60.0 * $seconds + [number "elapsed time" [scan $field %f]]}]
    }
    return $seconds
}

# The stage that a flow step's log belongs to, by its file name.
proc flow_report::stage {log} {
    set name [file tail $log]
    foreach {prefix stage} {
        1_ synthesis 2_ floorplan 3_ placement 4_ clock_tree 5_1_ global_route 5_2_ detailed_route
        5_3_ finish 6_ finish generate_abstract finish
    } {
        if {[string match $prefix* $name]} {
            return $stage
        }
    }
    error "flow_report: no stage for the log $name"
}
