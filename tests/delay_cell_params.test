package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tiles check.tcl]

set sizes {
    -ps_l 1     -ps_w 5    -ps_nf 12
    -pw_l 0.35  -pw_w 2.5  -pw_nf 2
    -nw_l 0.15  -nw_w 3    -nw_nf 2
    -ns_l 1.7   -ns_w 3    -ns_nf 2
    -cap_w 1    -cap_l 1
}

proc check {args} {
    tiles::check_delay_cell [dict merge $::sizes $args]
}

# PLAN SIZES
test sizes_pass {the sizes of the schematic pass} -body {
    check
} -result {}

# STARVING PFET
test ps_length_below {a starving pfet L under 0.35 um stops} -body {
    check -ps_l 0.345
} -returnCodes error -result {ps: pfet_01v8_lvt needs L of at least 0.35 um, got 0.345}

test ps_width_below {a starving pfet W under 0.42 um stops} -body {
    check -ps_w 0.415
} -returnCodes error -result {ps: pfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test ps_fingers_odd {an odd nf on the starving pfet stops} -body {
    check -ps_nf 11
} -returnCodes error -result {ps: nf must be even so that the strip ends on its source, got 11}

test ps_length_text {a garbled starving pfet L stops} -body {
    check -ps_l 1um
} -returnCodes error -result {ps: L must be a number in um, got "1um"}

# SWITCH PFET
test pw_length_below {a switch pfet L under 0.35 um stops} -body {
    check -pw_l 0.345
} -returnCodes error -result {pw: pfet_01v8_lvt needs L of at least 0.35 um, got 0.345}

test pw_length_at_limit {a switch pfet L of 0.35 um passes} -body {
    check -pw_l 0.35
} -result {}

test pw_width_below {a switch pfet W under 0.42 um stops} -body {
    check -pw_w 0.415
} -returnCodes error -result {pw: pfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test pw_fingers_odd {an odd nf on the switch pfet stops} -body {
    check -pw_nf 3
} -returnCodes error -result {pw: nf must be even so that the strip ends on its source, got 3}

test pw_width_text {a garbled switch pfet W stops} -body {
    check -pw_w 0x2
} -returnCodes error -result {pw: W must be a number in um, got "0x2"}

# SWITCH NFET
test nw_length_below {a switch nfet L under 0.15 um stops} -body {
    check -nw_l 0.145
} -returnCodes error -result {nw: nfet_01v8_lvt needs L of at least 0.15 um, got 0.145}

test nw_width_below {a switch nfet W under 0.42 um stops} -body {
    check -nw_w 0.415
} -returnCodes error -result {nw: nfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test nw_fingers_zero {nf of 0 on the switch nfet stops} -body {
    check -nw_nf 0
} -returnCodes error -result {nw: nf must be at least 1, got 0}

test nw_fingers_text {a garbled switch nfet nf stops} -body {
    check -nw_nf two
} -returnCodes error -result {nw: nf must be a whole number of fingers, got "two"}

test nw_length_off_grid {a switch nfet L off the 5 nm grid stops} -body {
    check -nw_l 0.152
} -returnCodes error -result {nw: L of 0.152 um is off the 5 nm grid}

# STARVING NFET
test ns_length_below {a starving nfet L under 0.15 um stops} -body {
    check -ns_l 0.145
} -returnCodes error -result {ns: nfet_01v8_lvt needs L of at least 0.15 um, got 0.145}

test ns_width_below {a starving nfet W under 0.42 um stops} -body {
    check -ns_w 0.415
} -returnCodes error -result {ns: nfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test ns_fingers_odd {an odd nf on the starving nfet stops} -body {
    check -ns_nf 1
} -returnCodes error -result {ns: nf must be even so that the strip ends on its source, got 1}

test ns_width_empty {an empty starving nfet W stops} -body {
    check -ns_w {}
} -returnCodes error -result {ns: W must be a number in um, got ""}

# STARVING AREA
test ns_area_below {a starving nfet of 9.86 um2 stops} -body {
    check -ns_w 2.9
} -returnCodes error -result {ns: a starving device needs at least 10 um2 of gate, got 9.86}

test ns_area_at_limit {a starving nfet of exactly 10 um2 passes} -body {
    check -ns_w 2.5 -ns_l 2
} -result {}

test ps_area_below {a starving pfet of 9.6 um2 stops} -body {
    check -ps_w 0.8
} -returnCodes error -result {ps: a starving device needs at least 10 um2 of gate, got 9.6}

# MIM
test cap_width_below {a MIM W under 1.0 um stops} -body {
    check -cap_w 0.995
} -returnCodes error -result {MIM W must be at least 1.0 um (capm.1), got 0.995}

test cap_length_below {a MIM L under 1.0 um stops} -body {
    check -cap_l 0.995
} -returnCodes error -result {MIM L must be at least 1.0 um (capm.1), got 0.995}

test cap_at_limit {a MIM of 1.0 by 1.0 um passes} -body {
    tiles::check_mim 1.0 1.0
} -result {}

test cap_width_text {a garbled MIM W stops} -body {
    check -cap_w 1e
} -returnCodes error -result {MIM W must be a number in um, got "1e"}

test cap_length_off_grid {a MIM L off the 5 nm grid stops} -body {
    check -cap_l 1.002
} -returnCodes error -result {MIM L of 1.002 um is off the 5 nm grid}

# ORDER
test devices_before_cap {the devices are checked before the MIM} -body {
    check -nw_l 0.1 -cap_w 0.5
} -returnCodes error -match glob -result {nw: *}

cleanupTests
