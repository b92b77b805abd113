namespace eval slack {}

# FLOP REQUIREMENT
# offsets are data-to-clock distances (setup: data ahead of the edge, hold:
# data change after the edge) and delays the clock-to-q seen at each, empty
# where the flop took the wrong value. The requirement is the smallest offset
# from which every larger offset captures with a clock-to-q no more than
# push (a fraction) above the one at the largest offset.
proc slack::requirement {offsets delays {push 0.1}} {
    if {[llength $offsets] == 0 || [llength $offsets] != [llength $delays]} {
        error "slack: [llength $offsets] offsets but [llength $delays] delays"
    }
    set pairs {}
    foreach offset $offsets delay $delays {
        if {![string is double -strict $offset]} {
            error "slack: offset '$offset' is not a number"
        }
        if {$delay ne "" && ![string is double -strict $delay]} {
            error "slack: delay '$delay' is not a number"
        }
        lappend pairs [list $offset $delay]
    }
    set pairs [lsort -real -decreasing -index 0 $pairs]
    set reference [lindex $pairs 0 1]
    if {$reference eq ""} {
        error "slack: the flop failed even at the largest offset [lindex $pairs 0 0]"
    }
    set limit [expr {$reference * (1.0 + $push)}]
    set found [lindex $pairs 0 0]
    foreach pair [lrange $pairs 1 end] {
        lassign $pair offset delay
        if {$delay eq "" || $delay > $limit} break
        set found $offset
    }
    if {$found == [lindex $pairs end 0]} {
        error "slack: the flop still passes at the smallest offset $found, so the sweep does not reach the requirement"
    }
    return $found
}

# SETUP AND HOLD AT SAMPLING EDGES
# For every sampling edge, the setup is the time since the last data
# transition and the hold the time to the next one. Edges with no transition
# on one side count only on the other. Returns the smallest of each.
proc slack::window {transitions edges} {
    if {[llength $transitions] == 0} {
        error "slack: no data transitions"
    }
    if {[llength $edges] == 0} {
        error "slack: no sampling edges"
    }
    set transitions [lsort -real $transitions]
    set setup {}
    set hold {}
    foreach edge $edges {
        set before {}
        set after {}
        foreach time $transitions {
            if {$time <= $edge} {
                set before $time
            } else {
                set after $time
                break
            }
        }
        if {$before ne ""} {
            set value [expr {$edge - $before}]
            if {$setup eq "" || $value < $setup} { set setup $value }
        }
        if {$after ne ""} {
            set value [expr {$after - $edge}]
            if {$hold eq "" || $value < $hold} { set hold $value }
        }
    }
    if {$setup eq "" || $hold eq ""} {
        error "slack: the transitions do not straddle any sampling edge"
    }
    return [list $setup $hold]
}
