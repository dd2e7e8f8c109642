package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure {*}$argv
array set total {Total 0 Passed 0 Skipped 0 Failed 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Total Passed Skipped Failed} {
        incr ::total($key) $numTests($key)
    }
}

# A file that stops before its cleanupTests counts as one failure, so that no error passes unseen.
set broken {}
set pattern [expr {[llength [configure -file]] ? [configure -file] : "*.test"}]
foreach file [lsort [glob -nocomplain -directory $here {*}$pattern]] {
    if {[catch {uplevel #0 [list source $file]} problem]} {
        puts "test file error in [file tail $file]: $problem"
        lappend broken [file tail $file]
    }
}

puts [format "all.tcl: Total %d Passed %d Skipped %d Failed %d, files with errors: %s" \
    $total(Total) $total(Passed) $total(Skipped) $total(Failed) [expr {[llength $broken] ? [join $broken] : "none"}]]
if {$total(Total) == 0} {
    puts "no test ran"
    exit 1
}
exit [expr {$total(Failed) > 0 || [llength $broken] > 0}]
