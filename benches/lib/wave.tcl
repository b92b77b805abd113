namespace eval wave {}

# READ WRDATA OUTPUT
# ngspice writes one scale column and one column per vector when wr_singlescale
# and wr_vecnames are set. Returns a dict name -> list, the scale under "time".
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set handle [open $path]
    set header [gets $handle]
    set names [lrange $header 1 end]
    if {[llength $header] < 2 || [lindex $header 0] ne "time"} {
        close $handle
        error "wave: $path has no 'time' header"
    }
    set columns [llength $header]
    set data [dict create time {}]
    foreach name $names { dict set data $name {} }
    set lineNumber 1
    while {[gets $handle line] >= 0} {
        incr lineNumber
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $columns} {
            close $handle
            error "wave: $path line $lineNumber has [llength $line] fields, not $columns"
        }
        foreach value $line name [linsert $names 0 time] {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                close $handle
                error "wave: $path line $lineNumber: '$value' is not a number"
            }
            dict lappend data $name $value
        }
    }
    close $handle
    if {[llength [dict get $data time]] < 2} {
        error "wave: $path holds fewer than two points"
    }
    return $data
}

# LEVEL CROSSINGS
# Times at which values cross level in the given direction (rise, fall or
# both), by linear interpolation between samples.
proc wave::crossings {times values level {direction rise}} {
    if {[llength $times] != [llength $values]} {
        error "wave: [llength $times] times but [llength $values] values"
    }
    if {$direction ni {rise fall both}} {
        error "wave: direction must be rise, fall or both, not '$direction'"
    }
    set found {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$lastValue < $level && $value >= $level}]
        set down [expr {$lastValue > $level && $value <= $level}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            set fraction [expr {($level - $lastValue) / double($value - $lastValue)}]
            lappend found [expr {$lastTime + $fraction * ($time - $lastTime)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return $found
}

# VALUE AT A TIME
# Linear interpolation on a sorted time list; index hint speeds up sweeps.
proc wave::at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "wave: time $time is outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}
