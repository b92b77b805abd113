package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -file *.test -singleproc 1
set passed 0
set failed 0
set skipped 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::skipped $numTests(Skipped)
}
runAllTests
puts "tcl tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
