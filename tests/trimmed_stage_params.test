package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] magic.tcl]
source [file join $root tiles check.tcl]
source [file join $root tiles trim_array.tcl]
source [file join $root tiles trimmed_stage.tcl]

proc check {args} {
    tiles::check_trimmed_stage [dict merge $::tiles::trimmed_stage_defaults $args]
}

# DEFAULT SIZES
test stage_sizes_pass {the sizes of the schematic pass} -body {
    check
} -result {}

# DEVICES
test starve_length_below {a starving L under 0.15 um stops} -body {
    check -starve_l 0.145
} -returnCodes error -result {starve: nfet_01v8_lvt needs L of at least 0.15 um, got 0.145}

test starve_fingers_text {a garbled count of starving fingers stops} -body {
    check -starve_nf six
} -returnCodes error -result {starve: nf must be a whole number of fingers, got "six"}

test switch_width_below {an input switch W under 0.42 um stops} -body {
    check -switch_w 0.415
} -returnCodes error -result {switch: nfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test pull_length_below {a pull-up L under 0.35 um stops} -body {
    check -pull_l 0.345
} -returnCodes error -result {pull: pfet_01v8_lvt needs L of at least 0.35 um, got 0.345}

test driver_width_below {a driver pfet W under 0.42 um stops} -body {
    check -driver_wp 0.415
} -returnCodes error -result {driver_p: pfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

# TRIM ARRAY
test trim_bits_over {nine trim bits stop} -body {
    check -bits 9
} -returnCodes error -result {bits must be a whole number from 1 to 8, got "9"}

test trim_width_below {a trim switch W per unit under 0.42 um stops} -body {
    check -trim_w 0.415
} -returnCodes error -result {switch: nfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

# THE DRAWING AGREES WITH THE CHECK
set refusals {
    starve_length_below {-starve_l 0.145}
    driver_width_below {-driver_wp 0.415}
    trim_bits_over {-bits 9}
}
magic_runs [list limits [format {
    set cases {
        default {}
        least {-starve_w 0.42 -starve_nf 1 -switch_w 0.42 -switch_nf 1 -pull_w 0.42 -driver_wn 0.42 -driver_wp 0.42 -bits 1 -balance {}}
        %s
    }
    foreach {key options} $cases {
        set before [cellname list allcells]
        attempt $key [list tiles::trimmed_stage cell_$key {*}$options]
        set added [lmap cell [cellname list allcells] {expr {$cell in $before ? [continue] : $cell}}]
        report ${key}_added [lsort $added]
    }
    report default_ports [lsort [dict keys [tiles::ports cell_default]]]
} $refusals]]

proc drawn {key} {
    lassign [reported limits $key] code message
    if {$code != 0} {
        return "refused: $message"
    }
    if {"cell_$key" ni [reported limits ${key}_added]} {
        return "no cell_$key"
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

test draw_default {the default stage draws} -body {drawn default} -result drawn
test draw_least {the stage with the smallest devices and one trim bit draws} -body {drawn least} -result drawn

test draw_ports {the stage labels its ports} -body {
    reported limits default_ports
} -result {bbox in out trim0 trim1 trim2 trim3 trim4 trim5 vdd vn vss}

test draw_starve_length_below {the drawing refuses a starving L just under the limit and leaves no cell} -body {
    refused starve_length_below
} -result {refused {}}
test draw_driver_width_below {the drawing refuses a driver W just under the limit} -body {
    refused driver_width_below
} -result {refused {}}
test draw_trim_bits_over {the drawing refuses nine trim bits} -body {
    refused trim_bits_over
} -result {refused {}}

cleanupTests
