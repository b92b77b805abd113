namespace eval trim {
    variable samples 64
}

# SEARCH AS IN rtl/trim_search.sv
# Successive approximation from code 32: a bit is kept when more than half
# of the samples are ones, because the threshold rises with the code and a
# slicer reading mostly ones at vref sits below it. A result c other than 0
# or 63 gets one more trial at c + 1, and the code whose count lies nearer
# half is kept, ties to c. A search that ends at 0 or 63 is flagged.
proc trim::start {} {
    return [dict create trial 32 bit 5 refining 0 kept 0 done 0 code {} flagged 0]
}

proc trim::advance {state ones} {
    variable samples
    if {[dict get $state done]} {
        error "trim: the search is already done"
    }
    if {![string is integer -strict $ones] || $ones < 0 || $ones > $samples} {
        error "trim: count '$ones' is not between 0 and $samples"
    }
    set half [expr {$samples / 2}]
    set trial [dict get $state trial]
    set bit [dict get $state bit]
    set keep [expr {$ones > $half}]

    if {[dict get $state refining]} {
        set below [expr {[dict get $state kept] - $half}]
        set above [expr {abs($ones - $half)}]
        set code [expr {$above < $below ? $trial : $trial - 1}]
        return [dict merge $state [dict create done 1 code $code refining 0]]
    }

    set decided [expr {$keep ? $trial : $trial & ~(1 << $bit)}]
    if {$keep} {
        dict set state kept $ones
    }
    if {$bit > 0} {
        incr bit -1
        return [dict merge $state [dict create bit $bit trial [expr {$decided | (1 << $bit)}]]]
    }
    if {$decided != 0 && $decided != 63} {
        return [dict merge $state [dict create refining 1 trial [expr {$decided + 1}]]]
    }
    return [dict merge $state [dict create done 1 code $decided flagged 1]]
}

# NOISY COUNT
# The decision rule and the 64 samples are the RTL's. Transistors give the
# threshold only, because ngspice's devices are silent in transient, so each
# sample adds sigma times one standard normal draw z to the input, the
# stated input-referred noise estimate of the link model. With the threshold
# given against vref, a sample reads one when sigma z - threshold > 0.
proc trim::ones {threshold sigma draws} {
    variable samples
    if {![string is double -strict $threshold]} {
        error "trim: threshold '$threshold' is not a number"
    }
    if {![string is double -strict $sigma] || $sigma <= 0} {
        error "trim: noise sigma '$sigma' is not a positive number"
    }
    if {[llength $draws] != $samples} {
        error "trim: [llength $draws] noise draws, not $samples"
    }
    set ones 0
    foreach draw $draws {
        if {![string is double -strict $draw]} {
            error "trim: noise draw '$draw' is not a number"
        }
        if {$sigma * $draw - $threshold > 0} { incr ones }
    }
    return $ones
}

# GRID BRACKET
# A threshold located on a grid of levels (index times the step). lo is the
# highest index that read 0 and hi the lowest that read 1, either empty
# while unknown, so the threshold lies in (lo, hi]. Every decision is taken
# after a cycle that read 0, as on a rising staircase, so a finished bracket
# (hi = lo + 1) matches the staircase's and its estimate is the midpoint.
proc trim::bracket_start {} {
    return [dict create lo {} hi {}]
}

proc trim::bracket_record {bracket index decision} {
    if {![string is integer -strict $index]} {
        error "trim: level index '$index' is not an integer"
    }
    if {$decision ni {0 1}} {
        error "trim: decision '$decision' is neither 0 nor 1"
    }
    set lo [dict get $bracket lo]
    set hi [dict get $bracket hi]
    if {$decision} {
        if {$lo ne "" && $index <= $lo} {
            error "trim: a 1 at level $index below a 0 at level $lo"
        }
        if {$hi eq "" || $index < $hi} { dict set bracket hi $index }
    } else {
        if {$hi ne "" && $index >= $hi} {
            error "trim: a 0 at level $index above a 1 at level $hi"
        }
        if {$lo eq "" || $index > $lo} { dict set bracket lo $index }
    }
    return $bracket
}

proc trim::bracket_done {bracket} {
    set lo [dict get $bracket lo]
    set hi [dict get $bracket hi]
    expr {$lo ne "" && $hi ne "" && $hi == $lo + 1}
}

# Next level to try: bisection inside a closed bracket, else a reach from
# the known side that starts at first and doubles with the distance. Returns
# below or above when the limit has been tried and the bracket is still open.
proc trim::bracket_next {bracket first limit} {
    set lo [dict get $bracket lo]
    set hi [dict get $bracket hi]
    if {$lo eq "" && $hi eq ""} {
        return 0
    }
    if {$lo eq ""} {
        if {$hi <= -$limit} { return below }
        return [expr {max($hi - max($first, 2 * abs($hi)), -$limit)}]
    }
    if {$hi eq ""} {
        if {$lo >= $limit} { return above }
        return [expr {min($lo + max($first, 2 * abs($lo)), $limit)}]
    }
    if {$hi <= $lo + 1} {
        error "trim: the bracket ($lo, $hi] is already closed"
    }
    return [expr {$lo + ($hi - $lo) / 2}]
}

proc trim::bracket_threshold {bracket step} {
    if {![bracket_done $bracket]} {
        error "trim: the bracket ([dict get $bracket lo], [dict get $bracket hi]] is still open"
    }
    return [expr {([dict get $bracket lo] + 0.5) * $step}]
}

# COUNT FROM A BRACKET
# The count a trial reads when the last 0 is at grid index last: all ones
# when the threshold is at or below -window, none from +window up, else
# drawn from the midpoint. Empty while the open bracket still allows two
# counts.
proc trim::grid_count {last step window sigma draws} {
    set reach [expr {int(round($window / $step))}]
    if {$last + 1 <= -$reach} { return $trim::samples }
    if {$last >= $reach} { return 0 }
    return [ones [expr {($last + 0.5) * $step}] $sigma $draws]
}

proc trim::bracket_count {bracket step window sigma draws} {
    set reach [expr {int(round($window / $step))}]
    set lo [dict get $bracket lo]
    set hi [dict get $bracket hi]
    set low [expr {$lo eq "" ? -$reach - 1 : max($lo, -$reach - 1)}]
    set high [expr {$hi eq "" ? $reach : min($hi - 1, $reach)}]
    set first [grid_count $low $step $window $sigma $draws]
    if {[grid_count $high $step $window $sigma $draws] != $first} {
        return ""
    }
    return $first
}

# The level whose decision alone settles the search's bit: more than half
# ones exactly when the slicer reads 1 there.
proc trim::keep_index {step window sigma draws} {
    variable samples
    set reach [expr {int(round($window / $step))}]
    for {set last [expr {-$reach - 1}]} {$last <= $reach} {incr last} {
        if {[grid_count $last $step $window $sigma $draws] <= $samples / 2} {
            return $last
        }
    }
    error "trim: no level settles the bit"
}

# CALIBRATION AGREEMENT
# Decisions counted with cal set at the kept code and at the codes either
# side, none for a side beyond the code range. The code below must read 1,
# the code above 0, and the kept code the search's decision at vref. Returns
# the count of codes that disagree.
proc trim::cal_disagreements {search below kept above} {
    if {$search ni {0 1}} {
        error "trim: search decision '$search' is neither 0 nor 1"
    }
    set count 0
    foreach decisions [list $below $kept $above] wanted [list 1 $search 0] side {below kept above} {
        if {$decisions eq "none" && $side ne "kept"} continue
        if {[llength $decisions] == 0} {
            error "trim: no calibration decisions at the $side code"
        }
        foreach decision $decisions {
            if {$decision ni {0 1}} {
                error "trim: decision '$decision' is neither 0 nor 1"
            }
        }
        if {[lsort -unique $decisions] ne $wanted} { incr count }
    }
    return $count
}
