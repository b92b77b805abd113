package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib wave.tcl]

test wave-1 {rising and falling crossings of a triangle} {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [wave::crossings $times $values 0.25 rise] [wave::crossings $times $values 0.25 fall]
} {{0.25 2.25} {1.75 3.75}}

test wave-2 {both directions in time order} {
    wave::crossings {0 1 2} {0 2 0} 0.5 both
} {0.25 1.75}

test wave-3 {interpolated value} {
    format %.4f [wave::at {0 1e-12 2e-12} {0 0.7 0.1} 1.5e-12]
} 0.4000

test wave-4 {a time outside the record fails} -body {
    wave::at {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*outside*}

test wave-5 {unequal lists fail} -body {
    wave::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*3 times but 2 values*}

set folder [makeDirectory wave_cases]

test wave-6 {reads a wrdata table} {
    set path [file join $folder good.txt]
    set handle [open $path w]
    puts $handle " time v(a) v(b)"
    puts $handle " 0.0 0.1 0.2"
    puts $handle " 1e-12 0.3 0.4"
    close $handle
    set data [wave::read $path]
    list [dict keys $data] [dict get $data v(b)]
} {{time v(a) v(b)} {0.2 0.4}}

test wave-7 {a short line fails} -body {
    set path [file join $folder short.txt]
    set handle [open $path w]
    puts $handle " time v(a) v(b)"
    puts $handle " 0.0 0.1 0.2"
    puts $handle " 1e-12 0.3"
    close $handle
    wave::read $path
} -returnCodes error -match glob -result {*line 3 has 2 fields*}

test wave-8 {a word in place of a number fails} -body {
    set path [file join $folder word.txt]
    set handle [open $path w]
    puts $handle " time v(a)"
    puts $handle " 0.0 nan"
    puts $handle " 1e-12 0.3"
    close $handle
    wave::read $path
} -returnCodes error -match glob -result {*not a number*}

test wave-9 {a missing file fails} -body {
    wave::read [file join $folder absent.txt]
} -returnCodes error -match glob -result {*cannot read*}

removeDirectory wave_cases
cleanupTests
