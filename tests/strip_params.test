package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tiles tiles.tcl]

proc check {sequence {w 4}} {
    tiles::check_strip nfet_01v8_lvt $w $sequence
}

# WIDTHS
test widths_plain {every column and gate of a plain strip takes the strip's width} -body {
    tiles::strip_widths 4 {vss {vn 1} d}
} -result {4000 4000 4000}

test widths_stack {a narrow run passes its width to the columns between its gates} -body {
    tiles::strip_widths 4 {vss {vn 1} - {in 0.15 2.4} mid {in 0.15 2.4} - {vn 1} vss}
} -result {4000 4000 4000 2400 2400 2400 2400 4000 4000}

# ACCEPTED
test narrow_stack {narrow switches stacked on full starving gates across gaps pass} -body {
    check {vss {vn 1} - {in 0.15 2.4} mid {in 0.15 2.4} - {vn 1} vss}
} -result {}

test narrow_whole {a strip of narrow gates only passes} -body {
    check {a {g 0.15 2} b {g 0.15 2} c}
} -result {}

test narrow_equal {a gate as wide as the strip passes} -body {
    check {a {g 0.15 4} b}
} -result {}

# REFUSED
test meet_at_column {a narrow gate after a full one across a contacted column stops} -body {
    check {vss {vn 1} x {in 0.15 2.4} mid}
} -returnCodes error -result {strip gates of 4.0 and 2.4 um meet at column "x"; gates of two widths meet only across a -}

test meet_at_column_reverse {a full gate after a narrow one across a contacted column stops} -body {
    check {mid {in 0.15 2.4} x {vn 1} vss}
} -returnCodes error -result {strip gates of 2.4 and 4.0 um meet at column "x"; gates of two widths meet only across a -}

test two_narrow_widths {two narrow widths across a contacted column stop} -body {
    check {a {g 0.15 2} b {g 0.15 3} c}
} -returnCodes error -result {strip gates of 2.0 and 3.0 um meet at column "b"; gates of two widths meet only across a -}

test wider {a gate wider than the strip stops} -body {
    check {a {g 0.15 4.005} b}
} -returnCodes error -result {strip gate "g 0.15 4.005" is wider than the strip's 4 um}

test narrow_below_rule {a narrow gate under 0.42 um stops} -body {
    check {vss {vn 1} - {in 0.15 0.415} - {vn 1} vss}
} -returnCodes error -result {nfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test width_garbled {a garbled gate width stops} -body {
    check {a {g 0.15 2x} b}
} -returnCodes error -result {W must be a number in um, got "2x"}

test gate_four_items {a gate of four items stops} -body {
    check {a {g 0.15 2 1} b}
} -returnCodes error -result {strip gate "g 0.15 2 1" must be {net length} or {net length width}}

# STEP GAP
test step_gap_value {a stepped gap holds a source/drain extension and a poly-to-diffusion space} -body {
    tiles::step_gap
} -result 325

# The pieces of diffusion from the first gate's right edge to the second gate's left edge, as
# {length height} in nm.
proc gap_pieces {w sequence} {
    set plan [tiles::strip_plan $w $sequence]
    lassign [dict get $plan gates] first second
    set from [lindex $first 2]
    set to [lindex $second 1]
    set result {}
    foreach piece [dict get $plan pieces] {
        lassign $piece x1 x2 height
        if {$x1 >= $from && $x2 <= $to && $x2 > $x1} {
            lappend result [list [expr {$x2 - $x1}] $height]
        }
    }
    return $result
}

test step_full_to_narrow {the full diffusion runs 250 nm beyond a full gate before it steps down to a narrow one} -body {
    gap_pieces 4 {vss {vn 1} - {in 0.15 2.4} mid}
} -result {{250 4000} {75 2400}}

test step_narrow_to_full {the full diffusion runs 250 nm beyond a full gate after a narrow one, in the other order} -body {
    gap_pieces 4 {mid {in 0.15 2.4} - {vn 1} vss}
} -result {{75 2400} {250 4000}}

test step_equal {a gap between gates of one width holds a poly space and no step} -body {
    gap_pieces 4 {vss {vn 1} - {in 0.15} mid}
} -result {{210 4000}}

cleanupTests
