namespace eval code {}

# INTERPOLATOR CODE LINES
# Code 16*quadrant + k. Odd quadrants count the thermometer down, so one
# step moves one line, and a sign flips only on the side that is empty.
proc code::lines {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "code: '$code' is not a code from 0 to 63"
    }
    set quadrant [expr {$code / 16}]
    set step [expr {$code % 16}]
    set count [expr {$quadrant % 2 ? 16 - $step : $step}]
    set therm {}
    for {set line 0} {$line < 16} {incr line} {
        lappend therm [expr {$line < $count}]
    }
    set sign0 [expr {$quadrant == 1 || $quadrant == 2}]
    set sign1 [expr {$quadrant >= 2}]
    return [concat $therm $sign0 $sign1]
}
