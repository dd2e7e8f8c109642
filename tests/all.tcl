package require tcltest 2
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {$::failed + $numTests(Failed)}]
}
runAllTests
exit [expr {$failed > 0}]
