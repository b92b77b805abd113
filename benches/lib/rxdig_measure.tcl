namespace eval rxdig {}

proc rxdig::numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "rxdig: $what '$value' is not a number"
        }
    }
}

# CLOCK PHASE
# Where the edges of a clock of the given period fall, counted from start
# and returned between 0 and one period. Every edge must lie within spread
# of the mean, or the clock has not settled.
proc rxdig::phase {edges start period {spread 1.0}} {
    rxdig::numbers $edges edge
    if {[llength $edges] < 2} {
        error "rxdig: [llength $edges] edges are too few for a phase"
    }
    set reference [lindex $edges 0]
    set offsets [lmap edge $edges {
        expr {$edge - $reference - $period * round(($edge - $reference) / $period)}
    }]
    set mean [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    foreach offset $offsets edge $edges {
        if {abs($offset - $mean) > $spread} {
            error [format "rxdig: the edge at %.1f ps is %.2f ps off the clock's phase" $edge [expr {$offset - $mean}]]
        }
    }
    set phase [expr {fmod($reference + $mean - $start, $period)}]
    return [expr {$phase < 0 ? $phase + $period : $phase}]
}

# SKEW
# Each edge less the nearest reference edge, which must lie within a
# quarter period, so a late edge gives a positive skew.
proc rxdig::skews {references edges period} {
    rxdig::numbers $references "reference edge"
    rxdig::numbers $edges edge
    if {[llength $references] == 0 || [llength $edges] == 0} {
        error "rxdig: [llength $references] reference edges and [llength $edges] edges"
    }
    set skews {}
    foreach edge $edges {
        set nearest {}
        foreach reference $references {
            set distance [expr {$edge - $reference}]
            if {$nearest eq "" || abs($distance) < abs($nearest)} {
                set nearest $distance
            }
        }
        if {abs($nearest) > $period / 4.0} {
            error [format "rxdig: no reference edge within a quarter period of %.1f ps" $edge]
        }
        lappend skews $nearest
    }
    return $skews
}

proc rxdig::mean {values} {
    if {[llength $values] == 0} {
        error "rxdig: no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# LARGEST DEPARTURE
# The value of the list furthest from zero, with its sign.
proc rxdig::largest {values} {
    rxdig::numbers $values value
    if {[llength $values] == 0} {
        error "rxdig: no values"
    }
    set found [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($found)} { set found $value }
    }
    return $found
}
