package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] magic.tcl]
source [file join $root tiles tiles.tcl]

set sizes {
    -pw1_w 2.5  -pw2_w 2.5  -pw_l 0.35
    -nw1_w 2.4  -nw2_w 2.4  -nw_l 0.15
    -ns_w 8     -ns1_l 0.9  -ns2_l 0.9
    -cap_w 2.2  -cap_l 2.2
}

proc check {args} {
    tiles::check_delay_cell [dict merge $::sizes $args]
}

# DEFAULT SIZES
test sizes_pass {the sizes of the schematic pass} -body {
    check
} -result {}

# PFET SWITCHES
test pw_length_below {a pfet switch L under 0.35 um stops} -body {
    check -pw_l 0.345
} -returnCodes error -result {pw1: pfet_01v8_lvt needs L of at least 0.35 um, got 0.345}

test pw2_width_below {a stage-2 pfet switch W under 0.42 um stops} -body {
    check -pw2_w 0.415
} -returnCodes error -result {pw2: pfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test pw_length_text {a garbled pfet switch L stops} -body {
    check -pw_l 1um
} -returnCodes error -result {pw1: L must be a number in um, got "1um"}

# NFET SWITCHES AND STARVING DEVICES
test nw_length_below {an nfet switch L under 0.15 um stops} -body {
    check -nw_l 0.145
} -returnCodes error -result {nw1: nfet_01v8_lvt needs L of at least 0.15 um, got 0.145}

test nw1_width_below {a stage-1 nfet switch W under 0.42 um stops} -body {
    check -nw1_w 0.415
} -returnCodes error -result {nw1: nfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test ns_width_hex {a hex starving W stops} -body {
    check -ns_w 0x2
} -returnCodes error -result {ns1: W must be a number in um, got "0x2"}

test nw_length_off_grid {an nfet switch L off the 5 nm grid stops} -body {
    check -nw_l 0.152
} -returnCodes error -result {nw1: L of 0.152 um is off the 5 nm grid}

test ns2_length_below {a stage-2 starving L under 0.15 um stops} -body {
    check -ns2_l 0.145
} -returnCodes error -result {ns2: nfet_01v8_lvt needs L of at least 0.15 um, got 0.145}

test ns1_length_empty {an empty starving L stops} -body {
    check -ns1_l {}
} -returnCodes error -result {ns1: L must be a number in um, got ""}

# SWITCH WIDTH
test nw1_wider {a stage-1 switch wider than the starving strip stops} -body {
    check -nw1_w 8.005
} -returnCodes error -result {nw1: W of 8.005 um is wider than the starving strip of 8 um}

test nw2_wider {a stage-2 switch wider than the starving strip stops} -body {
    check -nw2_w 8.005
} -returnCodes error -result {nw2: W of 8.005 um is wider than the starving strip of 8 um}

test nw_equal {switches as wide as the starving strip pass} -body {
    check -nw1_w 8 -nw2_w 8
} -result {}

# STARVING AREA
test ns1_area_below {two stage-1 starving fingers of 9.975 um2 stop} -body {
    check -ns_w 2.5 -ns1_l 1.995 -ns2_l 2
} -returnCodes error -result {ns1: a starving device needs at least 10 um2 of gate over its two fingers, got 9.975}

test ns2_area_below {two stage-2 starving fingers of 9.975 um2 stop} -body {
    check -ns_w 2.5 -ns1_l 2 -ns2_l 1.995
} -returnCodes error -result {ns2: a starving device needs at least 10 um2 of gate over its two fingers, got 9.975}

test ns_area_at_limit {two starving fingers of exactly 10 um2 in each stage pass} -body {
    check -ns_w 2.5 -ns1_l 2 -ns2_l 2
} -result {}

# DRAWING LIMITS
test head_limit_below {a starving L too short for its gate contact between the rails stops} -body {
    check -ns_w 10.35 -ns1_l 0.485 -ns2_l 3
} -returnCodes error -result {ns1: L of 0.485 um leaves no room for the starving gate contact between the vss rails, at least 0.49 um is needed}

test head_limit_at {the starving L at the gate contact limit passes} -body {
    check -ns_w 10.35 -ns1_l 0.49 -ns2_l 3
} -result {}

test strip_limit_below {starving Ls that bring the pfet strips of the two stages together stop} -body {
    check -pw_l 1 -ns1_l 2.065 -ns2_l 2.06
} -returnCodes error -result {ns: L of 2.065 and 2.06 um put the pfet strips of the two stages too close, together at least 4.13 um is needed with this pw L and nw L}

test strip_limit_at {starving Ls at the pfet strip limit pass} -body {
    check -pw_l 1 -ns1_l 2.065 -ns2_l 2.065
} -result {}

test strip_limit_full_switch {full-width switches need no step, so the drains lie closer and the same Ls stop} -body {
    check -pw_l 1 -ns1_l 2.065 -ns2_l 2.065 -nw1_w 8 -nw2_w 8
} -returnCodes error -result {ns: L of 2.065 and 2.065 um put the pfet strips of the two stages too close, together at least 4.36 um is needed with this pw L and nw L}

# LOAD ON MID
test cap_none {no load on mid passes} -body {
    check -cap_w 0 -cap_l 0
} -result {}

test cap_width_below {a MIM W under 1.0 um stops} -body {
    check -cap_w 0.995
} -returnCodes error -result {MIM W must be at least 1.0 um (capm.1), got 0.995}

test cap_one_side {a MIM with one side 0 stops} -body {
    check -cap_w 2 -cap_l 0
} -returnCodes error -result {MIM L must be at least 1.0 um (capm.1), got 0}

test cap_width_text {a garbled MIM W stops} -body {
    check -cap_w 1e
} -returnCodes error -result {MIM W must be a number in um, got "1e"}

# ORDER
test devices_before_layout {the devices are checked before the drawing limits} -body {
    check -nw_l 0.1 -nw1_w 9
} -returnCodes error -match glob -result {nw1: nfet_01v8_lvt needs L*}

# THE DRAWING AGREES WITH THE CHECK
# Each limit is drawn just inside and just outside in Magic. An option set that the check passes must
# draw, and one that it refuses must stop the drawing with the same message and leave no cell.
set limits {
    default {}
    area_at {-ns_w 2.5 -ns1_l 2 -ns2_l 2}
    area_below {-ns_w 2.5 -ns1_l 2 -ns2_l 1.995}
    strip_at {-pw_l 1 -ns1_l 2.065 -ns2_l 2.065}
    strip_below {-pw_l 1 -ns1_l 2.065 -ns2_l 2.06}
    head_at {-ns_w 10.35 -ns1_l 0.49 -ns2_l 3}
    head_below {-ns_w 10.35 -ns1_l 0.485 -ns2_l 3}
    wide_at {-nw1_w 8 -nw2_w 8}
    wide_over {-nw1_w 8.005}
    no_cap {-cap_w 0 -cap_l 0}
}

magic_runs [list limits [format {
    foreach {key options} {%s} {
        set before [cellname list allcells]
        attempt $key [list tiles::delay_cell cell_$key {*}$options]
        set added [lmap cell [cellname list allcells] {expr {$cell in $before ? [continue] : $cell}}]
        report ${key}_added [lsort $added]
    }
} $limits]]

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
    set check [catch {check {*}[dict get $::limits $key]} expected]
    if {!$check || $message ne $expected} {
        return "refused with \"$message\", the check says \"$expected\""
    }
    return [list refused [reported limits ${key}_added]]
}

test draw_default {the default cell draws} -body {drawn default} -result drawn
test draw_area_at {the cell at the area limit draws} -body {drawn area_at} -result drawn
test draw_strip_at {the cell at the pfet strip limit draws} -body {drawn strip_at} -result drawn
test draw_head_at {the cell at the gate contact limit draws} -body {drawn head_at} -result drawn
test draw_wide_at {the cell with full-width switches draws} -body {drawn wide_at} -result drawn
test draw_no_cap {the cell without a load on mid draws} -body {drawn no_cap} -result drawn

test draw_area_below {the drawing refuses the area just under the limit and leaves no cell} -body {
    refused area_below
} -result {refused {}}
test draw_strip_below {the drawing refuses starving Ls just under the pfet strip limit} -body {
    refused strip_below
} -result {refused {}}
test draw_head_below {the drawing refuses the starving L just under the gate contact limit} -body {
    refused head_below
} -result {refused {}}
test draw_wide_over {the drawing refuses a switch wider than the starving strip} -body {
    refused wide_over
} -result {refused {}}

cleanupTests
