package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] magic.tcl]

set cases [file join $root tests cases guard_rings]
set folder [file join $root build tests guard_rings]
set gds [file join $folder gds]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# DRAWING
magic_runs [list guard_rings [format {set output %s; source %s} [list $folder] [list [file join $cases draw.tcl]]]]

# Runs a check script from the GDS folder, so that it names files as given, and returns its exit
# code and output.
proc run {script args} {
    global gds python
    reported guard_rings done
    set home [pwd]
    cd $gds
    try {
        set status [catch {exec $python $script {*}$args 2>@1} output options]
    } finally {
        cd $home
    }
    if {$status} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc check {args} {
    global root
    return [run [file join $root checks guard_rings.py] {*}$args]
}

proc write_bytes {name bytes} {
    global gds
    set channel [open [file join $gds $name] wb]
    puts -nonewline $channel $bytes
    close $channel
}

# RINGED ROWS
test ringed_nfet {an nfet row in a p+ ring on vss passes} -body {
    check ringed_n.gds
} -result {0 {ringed_n.gds: 4 gates (4 nfet, 0 pfet), every gate inside its ring}}

test ringed_pfet {a pfet row in an n+ ring on vdd in its n-well passes} -body {
    check ringed_p.gds
} -result {0 {ringed_p.gds: 4 gates (0 nfet, 4 pfet), every gate inside its ring}}

test closed_ring {a painted ring around one gate passes} -body {
    check closed_ring.gds
} -result {0 {closed_ring.gds: 1 gate (1 nfet, 0 pfet), every gate inside its ring}}

test several_files {a failing file fails the run after a passing one, and each file is reported} -body {
    check ringed_n.gds open_ring.gds
} -result {1 {ringed_n.gds: 4 gates (4 nfet, 0 pfet), every gate inside its ring
open_ring.gds: nfet gate at (0.975, 0.500) um: no closed p+ tap ring around it
open_ring.gds: 1 of 1 gates fail}}

# OPEN RING
test open_ring {a gap in the tap of the ring fails although its metal is closed} -body {
    check open_ring.gds
} -result {1 {open_ring.gds: nfet gate at (0.975, 0.500) um: no closed p+ tap ring around it
open_ring.gds: 1 of 1 gates fail}}

# LATCH-UP DISTANCE
test n_inside_left {an nfet gate 15.000 um from the left side passes} -body {
    check n_inside_left.gds
} -result {0 {n_inside_left.gds: 1 gate (1 nfet, 0 pfet), every gate inside its ring}}

test n_past_left {an nfet gate 15.005 um from the left side fails} -body {
    check n_past_left.gds
} -result {1 {n_past_left.gds: nfet gate at (14.930, 0.500) um: the nearest p+ tap ring leaves part of the gate 15.005 um from it, over the latch-up distance of 15 um
n_past_left.gds: 1 of 1 gates fail}}

test n_inside_right {an nfet gate 15.000 um from the right side passes} -body {
    check n_inside_right.gds
} -result {0 {n_inside_right.gds: 1 gate (1 nfet, 0 pfet), every gate inside its ring}}

test n_past_right {an nfet gate 15.005 um from the right side fails} -body {
    check n_past_right.gds
} -result {1 {n_past_right.gds: nfet gate at (25.070, 0.500) um: the nearest p+ tap ring leaves part of the gate 15.005 um from it, over the latch-up distance of 15 um
n_past_right.gds: 1 of 1 gates fail}}

test p_inside_left {a pfet gate 15.000 um from its n+ ring passes} -body {
    check p_inside_left.gds
} -result {0 {p_inside_left.gds: 1 gate (0 nfet, 1 pfet), every gate inside its ring}}

test p_past_left {a pfet gate 15.005 um from its n+ ring fails} -body {
    check p_past_left.gds
} -result {1 {p_past_left.gds: pfet gate at (14.830, 0.500) um: the nearest n+ tap ring leaves part of the gate 15.005 um from it, over the latch-up distance of 15 um
p_past_left.gds: 1 of 1 gates fail}}

# The far edge of the gate against the inner edge of the ring side beside it, as drawn.
test distance_by_hand {the reported distance is the gate's far edge to the ring's inner edge} -body {
    set hand [format %.3f [expr {(14.855 + 0.15) - 0.0}]]
    lassign [check n_past_left.gds] - output
    if {![regexp {part of the gate ([0-9.]+) um from it} $output - reported]} {
        error "no distance in: $output"
    }
    list $reported $hand
} -result {15.005 15.005}

test distance_by_hand_right {the distance to the right side is the ring's inner edge to the gate's near edge} -body {
    set hand [format %.3f [expr {40.0 - 24.995}]]
    lassign [check n_past_right.gds] - output
    if {![regexp {part of the gate ([0-9.]+) um from it} $output - reported]} {
        error "no distance in: $output"
    }
    list $reported $hand
} -result {15.005 15.005}

# NET OF THE RING
test ring_on_vsub {a ring on a net other than vss fails} -body {
    check ring_on_vsub.gds
} -result {1 {ring_on_vsub.gds: nfet gate at (0.765, 2.500) um: the p+ tap ring around it is on net vsub, not vss
ring_on_vsub.gds: nfet gate at (2.045, 2.500) um: the p+ tap ring around it is on net vsub, not vss
ring_on_vsub.gds: nfet gate at (3.325, 2.500) um: the p+ tap ring around it is on net vsub, not vss
ring_on_vsub.gds: nfet gate at (4.605, 2.500) um: the p+ tap ring around it is on net vsub, not vss
ring_on_vsub.gds: 4 of 4 gates fail}}

test ring_floating {a ring on no labelled net fails} -body {
    check ring_floating.gds
} -result {1 {ring_floating.gds: nfet gate at (0.765, 2.500) um: the p+ tap ring around it is on an unlabelled net, not vss
ring_floating.gds: nfet gate at (2.045, 2.500) um: the p+ tap ring around it is on an unlabelled net, not vss
ring_floating.gds: nfet gate at (3.325, 2.500) um: the p+ tap ring around it is on an unlabelled net, not vss
ring_floating.gds: nfet gate at (4.605, 2.500) um: the p+ tap ring around it is on an unlabelled net, not vss
ring_floating.gds: 4 of 4 gates fail}}

# NESTED RINGS
test nested_vss_inner {a vss ring inside a ring on another net passes} -body {
    check nested_vss_inner.gds
} -result {0 {nested_vss_inner.gds: 1 gate (1 nfet, 0 pfet), every gate inside its ring}}

test nested_vss_outer {a vss ring around a ring on another net passes} -body {
    check nested_vss_outer.gds
} -result {0 {nested_vss_outer.gds: 1 gate (1 nfet, 0 pfet), every gate inside its ring}}

test nested_n_inner {inside an n+ ring and a p+ ring on vsub, the p+ ring is reported} -body {
    check nested_n_inner.gds
} -result {1 {nested_n_inner.gds: nfet gate at (0.975, 0.500) um: the p+ tap ring around it is on net vsub, not vss
nested_n_inner.gds: 1 of 1 gates fail}}

test nested_n_outer {inside a p+ ring on vsub and an n+ ring, the p+ ring is reported} -body {
    check nested_n_outer.gds
} -result {1 {nested_n_outer.gds: nfet gate at (0.975, 0.500) um: the p+ tap ring around it is on net vsub, not vss
nested_n_outer.gds: 1 of 1 gates fail}}

test ring_shorted {a ring on vss that also carries another label fails} -body {
    check ring_shorted.gds
} -result {1 {ring_shorted.gds: nfet gate at (0.765, 2.500) um: the p+ tap ring around it is on net vss,vsub, not vss
ring_shorted.gds: nfet gate at (2.045, 2.500) um: the p+ tap ring around it is on net vss,vsub, not vss
ring_shorted.gds: nfet gate at (3.325, 2.500) um: the p+ tap ring around it is on net vss,vsub, not vss
ring_shorted.gds: nfet gate at (4.605, 2.500) um: the p+ tap ring around it is on net vss,vsub, not vss
ring_shorted.gds: 4 of 4 gates fail}}

# The load capacitors lie between vss and the stage outputs, so the cell passes only while the
# check keeps the two plates of a MIM apart.
test delay_cell {a delay cell drawn with the default sizes passes} -body {
    check delay_copy.gds
} -result {0 {delay_copy.gds: 18 gates (10 nfet, 8 pfet), every gate inside its ring}}

# ONE GATE OUTSIDE
test outside_left {of two gates only the one left of the ring is reported} -body {
    check outside_left.gds
} -result {1 {outside_left.gds: nfet gate at (-4.925, 0.500) um: no closed p+ tap ring around it
outside_left.gds: 1 of 2 gates fail}}

test outside_right {of two gates only the one right of the ring is reported} -body {
    check outside_right.gds
} -result {1 {outside_right.gds: nfet gate at (15.075, 0.500) um: no closed p+ tap ring around it
outside_right.gds: 1 of 2 gates fail}}

# WRONG RING
test nfet_in_n_ring {an nfet inside an n+ ring only fails} -body {
    check nfet_in_n_ring.gds
} -result {1 {nfet_in_n_ring.gds: nfet gate at (0.975, 0.500) um: no closed p+ tap ring around it, only an n+ one
nfet_in_n_ring.gds: 1 of 1 gates fail}}

test pfet_in_p_ring {a pfet inside a p+ ring only fails} -body {
    check pfet_in_p_ring.gds
} -result {1 {pfet_in_p_ring.gds: pfet gate at (0.765, 2.500) um: no closed n+ tap ring around it, only a p+ one
pfet_in_p_ring.gds: pfet gate at (2.045, 2.500) um: no closed n+ tap ring around it, only a p+ one
pfet_in_p_ring.gds: pfet gate at (3.325, 2.500) um: no closed n+ tap ring around it, only a p+ one
pfet_in_p_ring.gds: pfet gate at (4.605, 2.500) um: no closed n+ tap ring around it, only a p+ one
pfet_in_p_ring.gds: 4 of 4 gates fail}}

test separate_well {an n+ ring in another n-well than the pfet fails} -body {
    check separate_well.gds
} -result {1 {separate_well.gds: pfet gate at (0.765, 2.500) um: the n+ tap ring around it is not in the gate's n-well
separate_well.gds: pfet gate at (2.045, 2.500) um: the n+ tap ring around it is not in the gate's n-well
separate_well.gds: pfet gate at (3.325, 2.500) um: the n+ tap ring around it is not in the gate's n-well
separate_well.gds: pfet gate at (4.605, 2.500) um: the n+ tap ring around it is not in the gate's n-well
separate_well.gds: 4 of 4 gates fail}}

# INPUTS THAT CANNOT BE CHECKED
test no_file {a missing GDS fails} -body {
    check no_such_cell.gds
} -result {1 {no_such_cell.gds: no such file}}

test no_argument {a run without a file fails} -body {
    check
} -result {2 {usage: guard_rings.py FILE.gds [FILE.gds ...]}}

test garbage {a file of garbage bytes fails} -body {
    write_bytes garbage.gds "not a layout\x00\x01\x02\xfe\xff\n"
    check garbage.gds
} -result {1 {garbage.gds: cannot read it as a layout: Stream has unknown format: garbage.gds}}

test empty_file {an empty file fails} -body {
    write_bytes empty.gds ""
    check empty.gds
} -result {1 {empty.gds: cannot read it as a layout: Stream has unknown format: empty.gds}}

test truncated {a GDS cut short fails} -body {
    set channel [open [file join $gds ringed_n.gds] rb]
    set bytes [read $channel 3000]
    close $channel
    write_bytes truncated.gds $bytes
    check truncated.gds
} -match glob -result {1 {truncated.gds: cannot read it as a layout: Unexpected end-of-file *}}

test two_tops {a GDS with two top cells fails} -body {
    lassign [run [file join $cases two_tops.py] ringed_n.gds two_tops.gds] status output
    if {$status} {
        error $output
    }
    check two_tops.gds
} -result {1 {two_tops.gds: 2 top cells (ringed_n, ringed_n_copy), expected one}}

test no_gate {a GDS without a gate fails} -body {
    check bare_ring.gds
} -result {1 {bare_ring.gds: no gate (poly over diff) to check}}

test no_vss_label {nfets without a vss label anywhere fail} -body {
    check no_vss_label.gds
} -result {1 {no_vss_label.gds: no vss label, which the p+ rings of 4 nfet gates need}}

test no_vdd_label {pfets without a vdd label anywhere fail} -body {
    check no_vdd_label.gds
} -result {1 {no_vdd_label.gds: no vdd label, which the n+ rings of 4 pfet gates need}}

# RULE TABLE
# A copy of the check reads the rule table beside it, here a changed copy of the project's.
proc rule_tree {name line} {
    global root folder
    set tree [file join $folder $name]
    file delete -force $tree
    file mkdir [file join $tree checks] [file join $tree tiles]
    file copy [file join $root checks guard_rings.py] [file join $tree checks]
    if {$line ne "none"} {
        set channel [open [file join $root tiles rules.tcl]]
        set text [read $channel]
        close $channel
        if {![regsub -line {^[ \t]*latchup\.distance[ \t].*$} $text $line text]} {
            error "the rule table has no latchup.distance line"
        }
        set channel [open [file join $tree tiles rules.tcl] w]
        puts -nonewline $channel $text
        close $channel
    }
    return [file join $tree checks guard_rings.py]
}

test rule_value_read {the distance comes from the rule table} -body {
    run [rule_tree rule_value {        latchup.distance            14.0    LU.2}] n_inside_left.gds
} -result {1 {n_inside_left.gds: nfet gate at (14.925, 0.500) um: the nearest p+ tap ring leaves part of the gate 15.000 um from it, over the latch-up distance of 14 um
n_inside_left.gds: 1 of 1 gates fail}}

test rule_missing {a rule table without the latch-up distance fails} -body {
    run [rule_tree rule_missing {}] ringed_n.gds
} -match glob -result {1 {guard_rings: the rule table */rule_missing/tiles/rules.tcl holds 0 latchup.distance entries, expected one}}

test rule_garbled {a garbled latch-up distance fails} -body {
    run [rule_tree rule_garbled {        latchup.distance            15.0um  LU.2}] ringed_n.gds
} -match glob -result {1 {guard_rings: the latchup.distance entry of */rule_garbled/tiles/rules.tcl must be a distance in um and a kit rule, got "15.0um  LU.2"}}

test rule_table_missing {a missing rule table fails} -body {
    run [rule_tree rule_table_missing none] ringed_n.gds
} -match glob -result {1 {guard_rings: cannot read the rule table */rule_table_missing/tiles/rules.tcl: No such file or directory}}

cleanupTests
