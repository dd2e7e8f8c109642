package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lock_voltage.tcl]
set cases [file join $root tests cases lock_voltage]

proc curve {name} {
    return [lock_voltage::read_curve [file join $::cases $name.txt]]
}

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# CROSSING

test lock-1 {crossing is interpolated inside its segment} {
    near [lock_voltage::crossing [curve between]] [expr {0.75 + 0.05 * 40 / 60.0}]
} 1

test lock-2 {the file order of the sweep does not matter} {
    near [lock_voltage::crossing [curve descending]] [expr {0.75 + 0.05 * 40 / 60.0}]
} 1

test lock-3 {a point exactly on the target is the crossing} {
    near [lock_voltage::crossing [curve on_point]] 0.75
} 1

test lock-4 {a curve that stays 0.01 ps above the target has no crossing} -body {
    lock_voltage::crossing [curve above_target]
} -returnCodes error -result {delay never passes 500.0 ps between 0.70 and 0.80 V}

test lock-5 {a curve 0.01 ps below the target crosses near its end} {
    near [lock_voltage::crossing [curve just_below_target]] [expr {0.75 + 0.05 * 20 / 20.01}]
} 1

test lock-6 {a delay that rises with the control voltage is refused} -body {
    lock_voltage::crossing [curve rising]
} -returnCodes error -result {delay rises from 480 ps at 0.80 V to 490 ps at 0.85 V}

test lock-7 {two points at one control voltage are refused} -body {
    lock_voltage::crossing [curve repeated]
} -returnCodes error -result {delay curve has two points at 0.70 V}

test lock-18 {numbers with a signed exponent are read} {
    near [lock_voltage::crossing [curve exponent]] [expr {0.75 + 0.05 * 40 / 60.0}]
} 1

# SLOPE

test lock-19 {the slope is taken over the segment that holds the lock, steep segment first} {
    list [near [lock_voltage::crossing [curve steep_first]] 0.74] [near [lock_voltage::slope [curve steep_first]] 5.0]
} {1 1}

test lock-20 {the slope is taken over the segment that holds the lock, steep segment last} {
    list [near [lock_voltage::crossing [curve steep_last]] 0.775] [near [lock_voltage::slope [curve steep_last]] 2.0]
} {1 1}

test lock-21 {the slope is positive when the delay falls with the control voltage} {
    near [lock_voltage::slope [curve between]] 1.2
} 1

# EDGE EXCESS

test lock-8 {excess is the cell under test minus the sharply driven cell} {
    set rows [curve between]
    set lock [lock_voltage::crossing $rows]
    near [expr {[lock_voltage::delay_at $rows $lock 2] - [lock_voltage::delay_at $rows $lock 1]}] [expr {500 - (520 - 50 * 40 / 60.0)}] 1e-6
} 1

test lock-9 {excess turns negative when the sharply driven cell is slower} {
    set rows [curve drive_faster]
    set lock [lock_voltage::crossing $rows]
    expr {[lock_voltage::delay_at $rows $lock 2] - [lock_voltage::delay_at $rows $lock 1] > 0}
} 1

test lock-10 {a control voltage outside the sweep is refused} -body {
    lock_voltage::delay_at [curve between] 0.9 2
} -returnCodes error -result {control voltage 0.9 V lies outside the delay curve}

# BAD INPUT

test lock-11 {a missing curve fails} -body {
    curve no_such_curve
} -returnCodes error -match glob -result {no delay curve at*}

test lock-12 {a field that is not a number fails} -body {
    curve garbled
} -returnCodes error -result {delay curve line "0.75 520 fast 0.52 25" does not hold 5 numbers}

test lock-13 {a line with three fields fails} -body {
    curve short_line
} -returnCodes error -result {delay curve line "0.75 520" does not hold 5 numbers}

test lock-22 {a curve with four columns, as the bench wrote before the bias current, fails} -body {
    curve four_columns
} -returnCodes error -result {delay curve line "0.70 600 620 0.55" does not hold 5 numbers}

test lock-14 {one point is not a curve} -body {
    curve one_point
} -returnCodes error -match glob -result {*holds 1 points*}

test lock-15 {an empty curve fails} -body {
    curve empty
} -returnCodes error -match glob -result {*holds 0 points*}

test lock-16 {the script exits 1 and prints no figure on a bad curve} -body {
    exec tclsh [file join $root benches lock_voltage.tcl] [file join $cases between.txt] [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*does not hold 5 numbers*}

test lock-23 {the script refuses a single curve, since the lock needs the falling one} -body {
    exec tclsh [file join $root benches lock_voltage.tcl] [file join $cases between.txt]
} -returnCodes error -match glob -result {*usage*}

test lock-17 {the script prints its figures, the lock taken on the falling curve} {
    exec tclsh [file join $root benches lock_voltage.tcl] [file join $cases between.txt] [file join $cases on_point.txt]
} "vctrl_lock_v = 0.7500\nvn_lock_v = 0.5200\nbias_lock_ua = 25.00\nslope_ps_mv = 0.400\nedge_excess_ps = 20.00\nedge_excess_fall_ps = -60.00\nedge_skew_ps = -40.00"

test lock-24 {with the curves swapped the lock follows the falling curve} {
    exec tclsh [file join $root benches lock_voltage.tcl] [file join $cases on_point.txt] [file join $cases between.txt]
} "vctrl_lock_v = 0.7833\nvn_lock_v = 0.5000\nbias_lock_ua = 28.33\nslope_ps_mv = 1.200\nedge_excess_ps = -13.33\nedge_excess_fall_ps = 13.33\nedge_skew_ps = 13.33"

cleanupTests
