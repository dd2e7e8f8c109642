package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] magic.tcl]
source [file join $root tiles check.tcl]

set sizes {
    -pw_w 10  -pw_l 0.35
    -n_w 8    -nw_l 0.15  -ns_l 1
    -cap_w 1  -cap_l 1
}

proc check {args} {
    tiles::check_delay_cell [dict merge $::sizes $args]
}

# DEFAULT SIZES
test sizes_pass {the sizes of the schematic pass} -body {
    check
} -result {}

# PFET SWITCH
test pw_length_below {a pfet switch L under 0.35 um stops} -body {
    check -pw_l 0.345
} -returnCodes error -result {pw: pfet_01v8_lvt needs L of at least 0.35 um, got 0.345}

test pw_width_below {a pfet switch W under 0.42 um stops} -body {
    check -pw_w 0.415
} -returnCodes error -result {pw: pfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test pw_length_text {a garbled pfet switch L stops} -body {
    check -pw_l 1um
} -returnCodes error -result {pw: L must be a number in um, got "1um"}

# NFET SWITCH AND STARVING DEVICE
test nw_length_below {an nfet switch L under 0.15 um stops} -body {
    check -nw_l 0.145
} -returnCodes error -result {nw: nfet_01v8_lvt needs L of at least 0.15 um, got 0.145}

test n_width_below {an nfet strip W under 0.42 um stops} -body {
    check -n_w 0.415
} -returnCodes error -result {nw: nfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test n_width_hex {a hex nfet strip W stops} -body {
    check -n_w 0x2
} -returnCodes error -result {nw: W must be a number in um, got "0x2"}

test nw_length_off_grid {an nfet switch L off the 5 nm grid stops} -body {
    check -nw_l 0.152
} -returnCodes error -result {nw: L of 0.152 um is off the 5 nm grid}

test ns_length_below {a starving nfet L under 0.15 um stops} -body {
    check -ns_l 0.145
} -returnCodes error -result {ns: nfet_01v8_lvt needs L of at least 0.15 um, got 0.145}

test ns_length_empty {an empty starving nfet L stops} -body {
    check -ns_l {}
} -returnCodes error -result {ns: L must be a number in um, got ""}

# STARVING AREA
test ns_area_below {two starving fingers of 9.975 um2 stop} -body {
    check -n_w 2.5 -ns_l 1.995
} -returnCodes error -result {ns: a starving device needs at least 10 um2 of gate over its two fingers, got 9.975}

test ns_area_at_limit {two starving fingers of exactly 10 um2 pass} -body {
    check -n_w 2.5 -ns_l 2
} -result {}

# DRAWING LIMITS
test strip_limit_below {a starving L that brings the pfet strips of the two stages together stops} -body {
    check -pw_l 1 -ns_l 2.175
} -returnCodes error -result {ns: L of 2.175 um puts the pfet switch strips of the two stages too close, at least 2.18 um is needed with this pw L}

test strip_limit_at {the starving L at the pfet strip limit passes} -body {
    check -pw_l 1 -ns_l 2.18
} -result {}

test head_limit_below {a starving L too short for its gate contact stops} -body {
    check -nw_l 1.1 -n_w 14 -ns_l 0.375
} -returnCodes error -result {ns: L of 0.375 um leaves no room for the starving gate contact beside the switch gate bar, at least 0.38 um is needed with this nw L}

test head_limit_at {the starving L at the gate contact limit passes} -body {
    check -nw_l 1.1 -n_w 14 -ns_l 0.38
} -result {}

test cap_length_over {a capacitor L that reaches the starving gate contacts stops} -body {
    check -n_w 5 -cap_l 5.005
} -returnCodes error -result {cap: L of 5.005 um reaches past the nfet strip to the starving gate contacts, at most 5 um fits this n_w}

test cap_length_at {the capacitor L at the limit passes} -body {
    check -n_w 5 -cap_l 5
} -result {}

test cap_width_over {a capacitor W that reaches past the cell end stops} -body {
    check -ns_l 2 -cap_w 3.325
} -returnCodes error -result {cap: W of 3.325 um reaches past the left end of the cell, at most 3.32 um fits this ns L}

test cap_width_at {the capacitor W at the limit passes} -body {
    check -ns_l 2 -cap_w 3.32
} -result {}

# MIM
test cap_width_below {a MIM W under 1.0 um stops} -body {
    check -cap_w 0.995
} -returnCodes error -result {MIM W must be at least 1.0 um (capm.1), got 0.995}

test cap_width_text {a garbled MIM W stops} -body {
    check -cap_w 1e
} -returnCodes error -result {MIM W must be a number in um, got "1e"}

# ORDER
test devices_before_cap {the devices are checked before the MIM} -body {
    check -nw_l 0.1 -cap_w 0.5
} -returnCodes error -match glob -result {nw: *}

# THE DRAWING AGREES WITH THE CHECK
# Each limit is drawn just inside and just outside in Magic. An option set that the check passes must
# draw, and one that it refuses must stop the drawing with the same message and leave no cell.
magic_runs {
    limits {
        set cases {
            default {}
            area_at {-n_w 2.5 -ns_l 2}
            area_below {-n_w 2.5 -ns_l 1.995}
            strip_at {-pw_l 1 -ns_l 2.18}
            strip_below {-pw_l 1 -ns_l 2.175}
            head_at {-nw_l 1.1 -n_w 14 -ns_l 0.38}
            head_below {-nw_l 1.1 -n_w 14 -ns_l 0.375}
            cap_length_at {-n_w 5 -cap_l 5}
            cap_length_over {-n_w 5 -cap_l 5.005}
            cap_width_at {-ns_l 2 -cap_w 3.32}
            cap_width_over {-ns_l 2 -cap_w 3.325}
        }
        foreach {key options} $cases {
            set before [cellname list allcells]
            attempt $key [list tiles::delay_cell cell_$key {*}$options]
            set added [lmap cell [cellname list allcells] {expr {$cell in $before ? [continue] : $cell}}]
            report ${key}_added [lsort $added]
        }
    }
}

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
    set check [catch {check {*}[dict get {
        area_below {-n_w 2.5 -ns_l 1.995}
        strip_below {-pw_l 1 -ns_l 2.175}
        head_below {-nw_l 1.1 -n_w 14 -ns_l 0.375}
        cap_length_over {-n_w 5 -cap_l 5.005}
        cap_width_over {-ns_l 2 -cap_w 3.325}
    } $key]} expected]
    if {!$check || $message ne $expected} {
        return "refused with \"$message\", the check says \"$expected\""
    }
    return [list refused [reported limits ${key}_added]]
}

test draw_default {the default cell draws} -body {drawn default} -result drawn
test draw_area_at {the cell at the area limit draws} -body {drawn area_at} -result drawn
test draw_strip_at {the cell at the pfet strip limit draws} -body {drawn strip_at} -result drawn
test draw_head_at {the cell at the gate contact limit draws} -body {drawn head_at} -result drawn
test draw_cap_length_at {the cell with the longest capacitor draws} -body {drawn cap_length_at} -result drawn
test draw_cap_width_at {the cell with the widest capacitor draws} -body {drawn cap_width_at} -result drawn

test draw_area_below {the drawing refuses the area just under the limit and leaves no cell} -body {
    refused area_below
} -result {refused {}}
test draw_strip_below {the drawing refuses the starving L just under the pfet strip limit} -body {
    refused strip_below
} -result {refused {}}
test draw_head_below {the drawing refuses the starving L just under the gate contact limit} -body {
    refused head_below
} -result {refused {}}
test draw_cap_length_over {the drawing refuses the capacitor L just over the limit} -body {
    refused cap_length_over
} -result {refused {}}
test draw_cap_width_over {the drawing refuses the capacitor W just over the limit} -body {
    refused cap_width_over
} -result {refused {}}

cleanupTests
