package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches device_count.tcl]
set cases [file join $root tests cases device_count]

proc count {name} {
    return [device_count::count [file join $::cases $name.spice]]
}

# COUNTS
test count-1 {devices are counted, parasitics and continuation lines skipped} {
    count three
} 3

test count-2 {upper-case cards and a resistor count} {
    count four_upper
} 4

# BAD INPUT
test count-3 {a missing netlist fails} -body {
    count no_such_netlist
} -returnCodes error -match glob -result {no netlist at *}

test count-4 {an empty netlist fails} -body {
    count empty
} -returnCodes error -match glob -result {netlist * holds no subcircuit}

test count-5 {devices outside a subcircuit fail} -body {
    count no_subckt
} -returnCodes error -match glob -result {netlist * has "X0 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=1" outside a subcircuit (line 2)}

test count-6 {a second subcircuit fails} -body {
    count two_subckts
} -returnCodes error -match glob -result {netlist * holds more than one subcircuit (line 4)}

test count-7 {an instance of anything but a kit device fails} -body {
    count not_kit
} -returnCodes error -match glob -result {netlist * line 3 is not a kit device: "X1 a b inner"}

test count-8 {a card that is neither a device nor a parasitic fails} -body {
    count unknown_line
} -returnCodes error -match glob -result {netlist * line 3 is not understood: "M1 a b b b nmos w=1 l=1"}

test count-9 {a subcircuit that never ends fails} -body {
    count unterminated
} -returnCodes error -match glob -result {netlist * ends inside its subcircuit}

test count-10 {the script prints the count} {
    exec tclsh [file join $root benches device_count.tcl] [file join $cases three.spice]
} {count = 3}

test count-11 {the script exits 1 and prints no count on a bad netlist} -body {
    exec tclsh [file join $root benches device_count.tcl] [file join $cases unknown_line.spice]
} -returnCodes error -match glob -result {device_count: *not understood*}

# TRANSISTORS ONLY
test count-12 {transistors only leave out the MIM} {
    device_count::count [file join $cases three.spice] transistors
} 2

test count-13 {transistors only leave out the resistor} {
    device_count::count [file join $cases four_upper.spice] transistors
} 3

test count-14 {an unknown kind of device fails} -body {
    device_count::count [file join $cases three.spice] capacitors
} -returnCodes error -result {device kinds must be all or transistors, got "capacitors"}

test count-15 {the script counts transistors only when asked} {
    exec tclsh [file join $root benches device_count.tcl] -transistors [file join $cases three.spice]
} {count = 2}

test count-16 {the script refuses an unknown option} -body {
    exec tclsh [file join $root benches device_count.tcl] -capacitors [file join $cases three.spice]
} -returnCodes error -match glob -result {device_count: usage: *}

cleanupTests
