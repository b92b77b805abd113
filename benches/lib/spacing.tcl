namespace eval spacing {}

# LAST STAGE OF A CELL
# The elements that drive the given ports, followed back through channels
# (drain and source, or both ends of a resistor or capacitor) and gates
# until the nets in inputs, which become ports of the copy ahead of the
# given ports. Returns the copy as a subcircuit named name.
proc spacing::last_stage {text cell ports inputs rails name} {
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
        if {[string first [string index $first 0] nrc] < 0} {
            error "last stage: $cell holds '[lindex $words 0]', which cannot be followed"
        }
        lappend lines $words
    }
    if {$header eq ""} {
        error "last stage: no cell $cell"
    }
    if {!$ended} {
        error "last stage: $cell has no .ends"
    }
    foreach port [concat $ports $rails] {
        if {$port ni [lrange $header 2 end]} {
            error "last stage: $cell has no port $port"
        }
    }

    # DRIVING CONE
    set nets [dict create]
    foreach port $ports { dict set nets $port 1 }
    set kept [lrepeat [llength $lines] 0]
    set reached [dict create]
    set grown 1
    while {$grown} {
        set grown 0
        set index -1
        foreach words $lines {
            incr index
            if {[lindex $kept $index]} continue
            if {[string match -nocase n* [lindex $words 0]]} {
                set channel [list [lindex $words 1] [lindex $words 3]]
            } else {
                set channel [lrange $words 1 2]
            }
            set touches 0
            foreach net $channel {
                if {[dict exists $nets $net]} { set touches 1 }
            }
            if {!$touches} continue
            lset kept $index 1
            set grown 1
            set terminals [expr {[string match -nocase n* [lindex $words 0]] ? [concat $channel [lindex $words 2]] : $channel}]
            foreach net $terminals {
                if {$net in $inputs} {
                    dict set reached $net 1
                } elseif {$net ni $rails} {
                    dict set nets $net 1
                }
            }
        }
    }
    foreach input $inputs {
        if {![dict exists $reached $input]} {
            error "last stage: $input does not reach the stage that drives [join $ports {, }]"
        }
    }

    set copy [list ".subckt $name [join [concat $inputs $ports $rails] { }]"]
    foreach words $lines keep $kept {
        if {$keep} { lappend copy [join $words { }] }
    }
    lappend copy ".ends $name"
    return [join $copy \n]
}

# SPACING OF TWO CLOCKS
# Mean time from each rising edge of the first clock inside [start, end) to
# the next edge of the second clock, less the nominal spacing. Every first
# edge must find its partner within one period.
proc spacing::offset {first second nominal period start end} {
    foreach value [list $nominal $period $start $end] {
        if {![string is double -strict $value]} {
            error "spacing: '$value' is not a number"
        }
    }
    if {$period <= 0 || $end <= $start} {
        error "spacing: empty window or period"
    }
    foreach edge [concat $first $second] {
        if {![string is double -strict $edge]} {
            error "spacing: edge '$edge' is not a number"
        }
    }
    set sum 0.0
    set count 0
    foreach edge $first {
        if {$edge < $start || $edge >= $end} continue
        set partner {}
        foreach candidate $second {
            if {$candidate > $edge} {
                set partner $candidate
                break
            }
        }
        if {$partner eq {} || $partner - $edge >= $period} {
            error "spacing: no partner edge within one period of $edge"
        }
        set sum [expr {$sum + $partner - $edge}]
        incr count
    }
    if {$count == 0} {
        error "spacing: no edge between $start and $end"
    }
    return [expr {$sum / $count - $nominal}]
}

# WORST ERROR
# The entry of a dict of names to errors with the largest magnitude, as
# {name error}; the first such entry wins a tie.
proc spacing::worst {errors} {
    if {[dict size $errors] == 0} {
        error "spacing: no error to take the worst of"
    }
    set worst {}
    dict for {name value} $errors {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "spacing: error '$value' of $name is not a number"
        }
        if {$worst eq {} || abs($value) > abs([lindex $worst 1])} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# SPREAD
# Sample standard deviation of a list of errors.
proc spacing::sigma {values} {
    if {[llength $values] < 2} {
        error "spacing: a spread needs two values or more"
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "spacing: error '$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# COMMITTED BUDGET
# worst_ps of the corner from the committed per-corner file.
proc spacing::budget {path corner} {
    if {![file readable $path]} {
        error "spacing: no budget file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -- "\"generator\"\\s*:\\s*\"\[^\"\]+\"" $text]} {
        error "spacing: $path names no generator"
    }
    set pattern "\"[string map {. \\.} $corner]\"\\s*:\\s*\\{(\[^{}\]*)\\}"
    if {![regexp -- $pattern $text -> body]} {
        error "spacing: $path has no entry for corner $corner"
    }
    if {![regexp -- {"worst_ps"\s*:\s*([^,\s]+)} $body -> value] || ![string is double -strict $value]} {
        error "spacing: $path gives no worst_ps for corner $corner"
    }
    if {$value < 0} {
        error "spacing: worst_ps of corner $corner in $path is negative"
    }
    return $value
}
