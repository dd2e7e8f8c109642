package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] magic.tcl]
source [file join $root tiles check.tcl]
source [file join $root tiles trim_array.tcl]

proc check {args} {
    tiles::check_trim_array [dict merge $::tiles::trim_array_defaults $args]
}

# DEFAULT SIZES
test trim_sizes_pass {the sizes of the schematic pass} -body {
    check
} -result {}

# BITS
test bits_zero {no bits stop} -body {
    check -bits 0
} -returnCodes error -result {bits must be a whole number from 1 to 8, got "0"}

test bits_nine {nine bits, one past the most, stop} -body {
    check -bits 9
} -returnCodes error -result {bits must be a whole number from 1 to 8, got "9"}

test bits_eight {eight bits pass} -body {
    check -bits 8
} -result {}

test bits_text {a garbled bit count stops} -body {
    check -bits 6.0
} -returnCodes error -result {bits must be a whole number from 1 to 8, got "6.0"}

# UNIT
test unit_width_below {a unit W under 1.0 um stops} -body {
    check -unit_w 0.995
} -returnCodes error -result {MIM W must be at least 1.0 um (capm.1), got 0.995}

test unit_length_text {a garbled unit L stops} -body {
    check -unit_l 1x
} -returnCodes error -result {MIM L must be a number in um, got "1x"}

# SWITCH
test switch_width_below {a switch W per unit under 0.42 um stops} -body {
    check -switch_w 0.415
} -returnCodes error -result {switch: nfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test switch_length_below {a switch L under 0.15 um stops} -body {
    check -switch_l 0.145
} -returnCodes error -result {switch: nfet_01v8_lvt needs L of at least 0.15 um, got 0.145}

# BALANCE
test balance_bit_missing {a balance for a bit the array lacks stops} -body {
    check -bits 3
} -returnCodes error -result {balance names bit "3", but the array has bits 0 to 2}

test balance_last_bit {a balance for the top bit passes} -body {
    check -bits 6 -balance {5 1}
} -result {}

test balance_negative {a negative balance area stops} -body {
    check -balance {2 -0.1}
} -returnCodes error -result {balance area of bit 2 must be a number of um2 from 0 up, got "-0.1"}

test balance_odd {a balance list that is not in pairs stops} -body {
    check -balance {2 1 3}
} -returnCodes error -result {balance must be pairs of a bit and an area in um2, got "2 1 3"}

test balance_garbled {a garbled balance area stops} -body {
    check -balance {2 1x}
} -returnCodes error -result {balance area of bit 2 must be a number of um2 from 0 up, got "1x"}

# PLACEMENT PLAN
# Each bit k holds 2^k units and one unit is spare. Every bit from 1 up has its centroid at the centre
# of the core, which is compared in doubled coordinates to stay in whole numbers.
proc plan_counts {bits} {
    lassign [tiles::trim_plan $bits] rows columns plan
    set counts [dict create]
    dict for {position value} $plan {
        dict incr counts $value
    }
    return [list [expr {$rows * $columns}] [dict size $plan] [lsort -stride 2 -index 0 [dict get $counts]]]
}

proc off_centre {bits} {
    lassign [tiles::trim_plan $bits] rows columns plan
    set off {}
    for {set bit 1} {$bit < $bits} {incr bit} {
        set sum_row 0
        set sum_column 0
        set count 0
        dict for {position value} $plan {
            if {$value == $bit} {
                lassign $position row column
                incr sum_row [expr {2 * $row}]
                incr sum_column [expr {2 * $column}]
                incr count
            }
        }
        if {$sum_row != $count * ($rows - 1) || $sum_column != $count * ($columns - 1)} {
            lappend off $bit
        }
    }
    return $off
}

test plan_six {six bits fill an 8 x 8 core with 2^k units of bit k and one spare} -body {
    plan_counts 6
} -result {64 64 {0 1 1 2 2 4 3 8 4 16 5 32 spare 1}}

test plan_one {one bit is a pair of bit 0 and the spare} -body {
    plan_counts 1
} -result {2 2 {0 1 spare 1}}

test plan_three {three bits fill a 2 x 4 core} -body {
    plan_counts 3
} -result {8 8 {0 1 1 2 2 4 spare 1}}

test plan_centroids {every bit from 1 up has its centroid at the centre, for 2 to 8 bits} -body {
    lmap bits {2 3 4 5 6 7 8} {off_centre $bits}
} -result {{} {} {} {} {} {} {}}

test plan_bit_zero {bit 0 and the spare sit beside the centre, mirrored} -body {
    lassign [tiles::trim_plan 6] rows columns plan
    lmap value {0 spare} {
        dict for {position bit} $plan {
            if {$bit eq $value} {
                break
            }
        }
        set position
    }
} -result {{3 4} {4 3}}

# THE DRAWING AGREES WITH THE CHECK
set refusals {
    bits_nine {-bits 9}
    unit_width_below {-unit_w 0.995}
    switch_width_below {-switch_w 0.415}
    balance_bit_missing {-bits 3}
}
magic_runs [list limits [format {
    set cases {
        default {}
        one {-bits 1 -balance {}}
        two {-bits 2 -balance {}}
        three {-bits 3 -balance {}}
        four {-bits 4 -balance {}}
        five {-bits 5 -balance {}}
        seven {-bits 7 -balance {}}
        eight {-bits 8 -balance {}}
        large_unit {-unit_w 1.5 -unit_l 1.2}
        least_switch {-switch_w 0.42}
        %s
    }
    foreach {key options} $cases {
        set before [cellname list allcells]
        attempt $key [list tiles::trim_array cell_$key {*}$options]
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

test draw_default {the default array draws} -body {drawn default} -result drawn
test draw_one {an array of one bit draws} -body {drawn one} -result drawn
test draw_two {an array of two bits draws} -body {drawn two} -result drawn
test draw_three {an array of three bits draws, with switches of both centre rows sharing columns} -body {drawn three} -result drawn
test draw_four {an array of four bits draws} -body {drawn four} -result drawn
test draw_five {an array of five bits draws} -body {drawn five} -result drawn
test draw_seven {an array of seven bits draws} -body {drawn seven} -result drawn
test draw_eight {an array of eight bits draws} -body {drawn eight} -result drawn
test draw_large_unit {an array of larger units draws} -body {drawn large_unit} -result drawn
test draw_least_switch {an array with the narrowest switch draws} -body {drawn least_switch} -result drawn

test draw_ports {the array labels its node, its trim gates and vss} -body {
    reported limits default_ports
} -result {bbox top trim0 trim1 trim2 trim3 trim4 trim5 vss}

test draw_bits_nine {the drawing refuses nine bits and leaves no cell} -body {
    refused bits_nine
} -result {refused {}}
test draw_unit_width_below {the drawing refuses a unit W just under the limit} -body {
    refused unit_width_below
} -result {refused {}}
test draw_switch_width_below {the drawing refuses a switch W just under the limit} -body {
    refused switch_width_below
} -result {refused {}}
test draw_balance_bit_missing {the drawing refuses a balance for a bit the array lacks} -body {
    refused balance_bit_missing
} -result {refused {}}

cleanupTests
