package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tiles check.tcl]

# PFET LENGTH
test pfet_length_below {pfet_01v8_lvt L just under 0.35 um stops} -body {
    tiles::check_mos pfet_01v8_lvt 0.345 5 2
} -returnCodes error -result {pfet_01v8_lvt needs L of at least 0.35 um, got 0.345}

test pfet_length_at_limit {pfet_01v8_lvt L of 0.35 um passes} -body {
    tiles::check_mos pfet_01v8_lvt 0.35 5 2
} -result {}

test pfet_length_message {the message names the device, the limit and the value} -body {
    tiles::check_mos pfet_01v8_lvt 0.15 5 2
} -returnCodes error -result {pfet_01v8_lvt needs L of at least 0.35 um, got 0.15}

# NFET LENGTH
test nfet_length_below {nfet_01v8_lvt L just under 0.15 um stops} -body {
    tiles::check_mos nfet_01v8_lvt 0.145 5 2
} -returnCodes error -result {nfet_01v8_lvt needs L of at least 0.15 um, got 0.145}

test nfet_length_at_limit {nfet_01v8_lvt L of 0.15 um passes} -body {
    tiles::check_mos nfet_01v8_lvt 0.15 5 2
} -result {}

# WIDTH PER FINGER
test width_below {W per finger just under 0.42 um stops} -body {
    tiles::check_mos nfet_01v8_lvt 1 0.415 2
} -returnCodes error -result {nfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test width_at_limit {W per finger of 0.42 um passes} -body {
    tiles::check_mos nfet_01v8_lvt 1 0.42 2
} -result {}

test pfet_width_below {the width limit holds for the pfet too} -body {
    tiles::check_mos pfet_01v8_lvt 1 0.415 2
} -returnCodes error -result {pfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

# FINGERS
test fingers_zero {nf of 0 stops} -body {
    tiles::check_mos nfet_01v8_lvt 1 5 0
} -returnCodes error -result {nf must be at least 1, got 0}

test fingers_one {nf of 1 passes} -body {
    tiles::check_mos nfet_01v8_lvt 1 5 1
} -result {}

test fingers_fraction {a fractional nf stops} -body {
    tiles::check_mos nfet_01v8_lvt 1 5 1.5
} -returnCodes error -result {nf must be a whole number of fingers, got "1.5"}

# GRID
test length_off_grid {L of 0.151 um is off the 5 nm grid} -body {
    tiles::check_mos nfet_01v8_lvt 0.151 5 2
} -returnCodes error -result {L of 0.151 um is off the 5 nm grid}

test width_off_grid {W of 5.001 um is off the 5 nm grid} -body {
    tiles::check_mos nfet_01v8_lvt 1 5.001 2
} -returnCodes error -result {W of 5.001 um is off the 5 nm grid}

test grid_half_step {half a nanometre off the grid stops} -body {
    tiles::check_mos nfet_01v8_lvt 0.1505 5 2
} -returnCodes error -result {L of 0.1505 um is off the 5 nm grid}

test grid_binary_fractions {decimal values that binary floating point rounds still pass} -body {
    tiles::check_mos nfet_01v8_lvt 0.3 1.15 1
    tiles::check_mos nfet_01v8_lvt 0.155 0.42 1
} -result {}

# NOT A NUMBER
test length_text {L of "abc" stops} -body {
    tiles::check_mos nfet_01v8_lvt abc 5 2
} -returnCodes error -result {L must be a number in um, got "abc"}

test width_text {W of "abc" stops} -body {
    tiles::check_mos nfet_01v8_lvt 1 abc 2
} -returnCodes error -result {W must be a number in um, got "abc"}

test fingers_text {nf of "abc" stops} -body {
    tiles::check_mos nfet_01v8_lvt 1 5 abc
} -returnCodes error -result {nf must be a whole number of fingers, got "abc"}

test length_hex {a hex L is not taken as a number} -body {
    tiles::check_mos nfet_01v8_lvt 0x1 5 2
} -returnCodes error -result {L must be a number in um, got "0x1"}

test length_empty {an empty L stops} -body {
    tiles::check_mos nfet_01v8_lvt {} 5 2
} -returnCodes error -result {L must be a number in um, got ""}

test width_empty {an empty W stops} -body {
    tiles::check_mos nfet_01v8_lvt 1 {} 2
} -returnCodes error -result {W must be a number in um, got ""}

test fingers_empty {an empty nf stops} -body {
    tiles::check_mos nfet_01v8_lvt 1 5 {}
} -returnCodes error -result {nf must be a whole number of fingers, got ""}

# DEVICE TYPE
test unknown_type {a device the kit table lacks stops} -body {
    tiles::check_mos nfet_nokit 1 5 2
} -returnCodes error -result {unknown device type "nfet_nokit", expected one of nfet_01v8_lvt, pfet_01v8_lvt}

test unknown_type_first {the type is checked before the sizes} -body {
    tiles::check_mos nokit abc 5 2
} -returnCodes error -match glob -result {unknown device type "nokit",*}

# GUARD RING
test ring_kind {a ring kind other than p or n stops} -body {
    tiles::check_ring x {0 0 5 5} 0.27 0.41
} -returnCodes error -result {guard ring kind must be p or n, got "x"}

test ring_space {a ring closer than the diffusion spacing stops} -body {
    tiles::check_ring p {0 0 5 5} 0.2 0.41
} -returnCodes error -result {ring space must be at least 0.27 um (difftap.3), got 0.2}

test ring_latchup {a ring too wide for latch-up stops} -body {
    tiles::check_ring p {0 0 40 40} 0.27 0.41
} -returnCodes error -match glob -result {guard ring leaves a point 20.270 um from its tap*}

test ring_box {an inverted inner box stops} -body {
    tiles::check_ring n {5 0 0 5} 0.27 0.41
} -returnCodes error -result {inner box must have x1 < x2 and y1 < y2, got "5 0 0 5"}

cleanupTests
