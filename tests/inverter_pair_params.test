package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] magic.tcl]
source [file join $root tiles check.tcl]
source [file join $root tiles mos.tcl]
source [file join $root tiles inverter_pair.tcl]

proc check {args} {
    tiles::check_inverter_pair [dict merge $::tiles::inverter_pair_defaults $args]
}

# DEFAULT SIZES
test pair_sizes_pass {the sizes of the schematic pass} -body {
    check
} -result {}

# NFET
test n_length_below {an nfet L under 0.15 um stops} -body {
    check -ln 0.145
} -returnCodes error -result {n: nfet_01v8_lvt needs L of at least 0.15 um, got 0.145}

test n_width_below {an nfet W under 0.42 um stops} -body {
    check -wn 0.415
} -returnCodes error -result {n: nfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test n_width_text {a garbled nfet W stops} -body {
    check -wn 0.42um
} -returnCodes error -result {n: W must be a number in um, got "0.42um"}

test n_length_off_grid {an nfet L off the 5 nm grid stops} -body {
    check -ln 0.152
} -returnCodes error -result {n: L of 0.152 um is off the 5 nm grid}

# PFET
test p_length_below {a pfet L under 0.35 um stops} -body {
    check -lp 0.345
} -returnCodes error -result {p: pfet_01v8_lvt needs L of at least 0.35 um, got 0.345}

test p_width_below {a pfet W under 0.42 um stops} -body {
    check -wp 0.415
} -returnCodes error -result {p: pfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test p_length_empty {an empty pfet L stops} -body {
    check -lp {}
} -returnCodes error -result {p: L must be a number in um, got ""}

# FINGERS
test fingers_two {two fingers, too few for A B B A, stop} -body {
    check -nf 2
} -returnCodes error -result {nf must be a multiple of 4, so that the units of two fingers run A B B A, got 2}

test fingers_six {six fingers, between two multiples of 4, stop} -body {
    check -nf 6
} -returnCodes error -result {nf must be a multiple of 4, so that the units of two fingers run A B B A, got 6}

test fingers_zero {no fingers stop} -body {
    check -nf 0
} -returnCodes error -result {n: nf must be at least 1, got 0}

test fingers_text {a garbled finger count stops} -body {
    check -nf 4.0
} -returnCodes error -result {n: nf must be a whole number of fingers, got "4.0"}

test fingers_eight {eight fingers pass} -body {
    check -nf 8
} -result {}

# OPTIONS
test option_unknown {an unknown option stops} -body {
    tiles::parse_options tiles::inverter_pair $::tiles::inverter_pair_defaults {-wd 1}
} -returnCodes error -result {tiles::inverter_pair: unknown option "-wd", expected -wn, -ln, -wp, -lp, -nf}

# THE DRAWING AGREES WITH THE CHECK
# Each limit is drawn just inside and just outside in Magic. An option set that the check passes must
# draw, and one that it refuses must stop the drawing with the same message and leave no cell.
set refusals {
    n_width_below {-wn 0.415}
    n_length_below {-ln 0.145}
    p_width_below {-wp 0.415}
    p_length_below {-lp 0.345}
    fingers_six {-nf 6}
    fingers_garbled {-nf four}
}
magic_runs [list limits [format {
    set cases {
        default {}
        least {-wn 0.42 -ln 0.15 -wp 0.42 -lp 0.35}
        eight {-nf 8}
        long {-ln 1 -lp 2 -wn 2 -wp 3}
        %s
    }
    foreach {key options} $cases {
        set before [cellname list allcells]
        attempt $key [list tiles::inverter_pair cell_$key {*}$options]
        set added [lmap cell [cellname list allcells] {expr {$cell in $before ? [continue] : $cell}}]
        report ${key}_added [lsort $added]
    }

    # ports of the default cell
    report default_ports [lsort [dict keys [tiles::ports cell_default]]]
} $refusals]]

proc drawn {key} {
    lassign [reported limits $key] code message
    if {$code != 0} {
        return "refused: $message"
    }
    set added [reported limits ${key}_added]
    if {"cell_$key" ni $added} {
        return "no cell_$key among $added"
    }
    return drawn
}

proc refused {key} {
    lassign [reported limits $key] code message
    if {$code == 0} {
        return drawn
    }
    set check [catch {check {*}[dict get $::refusals $key]} expected]
    if {!$check || $message ne $expected} {
        return "refused with \"$message\", the check says \"$expected\""
    }
    return [list refused [reported limits ${key}_added]]
}

test draw_default {the default pair draws} -body {drawn default} -result drawn
test draw_least {the pair with the smallest devices draws} -body {drawn least} -result drawn
test draw_eight {the pair with eight fingers a side draws} -body {drawn eight} -result drawn
test draw_long {the pair with long, wide devices draws} -body {drawn long} -result drawn

test draw_ports {the pair labels its inputs, outputs and supplies} -body {
    reported limits default_ports
} -result {bbox inA inB outA outB vdd vss}

test draw_n_width_below {the drawing refuses an nfet W just under the limit and leaves no cell} -body {
    refused n_width_below
} -result {refused {}}
test draw_n_length_below {the drawing refuses an nfet L just under the limit} -body {
    refused n_length_below
} -result {refused {}}
test draw_p_width_below {the drawing refuses a pfet W just under the limit} -body {
    refused p_width_below
} -result {refused {}}
test draw_p_length_below {the drawing refuses a pfet L just under the limit} -body {
    refused p_length_below
} -result {refused {}}
test draw_fingers_six {the drawing refuses six fingers} -body {
    refused fingers_six
} -result {refused {}}
test draw_fingers_garbled {the drawing refuses a garbled finger count} -body {
    refused fingers_garbled
} -result {refused {}}

cleanupTests
