set band $tiles::rule(ring.width)

# A single gate of length l and width w with its lower left corner at x y, by plain paint.
proc gate_paint {type x y l {w 1.0}} {
    set kind [dict get {nfet {nfetlvt ndiff} pfet {pfetlvt pdiff}} $type]
    lassign $kind gate diff
    set x2 [expr {$x + $l}]
    set y2 [expr {$y + $w}]
    tiles::rect $diff [expr {$x - 0.5}] $y $x $y2
    tiles::rect $diff $x2 $y [expr {$x2 + 0.5}] $y2
    tiles::rect $gate $x $y $x2 $y2
    tiles::rect poly $x [expr {$y - 0.13}] $x2 $y
    tiles::rect poly $x $y2 $x2 [expr {$y2 + 0.13}]
}

# A tap ring whose inner edges are x1 y1 x2 y2, by plain paint. With a gap the bottom tap is cut
# in the middle while its metal stays whole. Returns the bottom metal as a port.
proc ring_paint {kind x1 y1 x2 y2 {gap 0}} {
    global band
    lassign [dict get {p {psd psc} n {nsd nsc}} $kind] tap contact
    set left [expr {$x1 - $band}]
    set bottom [expr {$y1 - $band}]
    set right [expr {$x2 + $band}]
    set top [expr {$y2 + $band}]

    # TAP
    if {$gap > 0} {
        set middle [expr {($x1 + $x2) / 2.0}]
        tiles::rect $tap $left $bottom [expr {$middle - $gap / 2.0}] $y1
        tiles::rect $tap [expr {$middle + $gap / 2.0}] $bottom $right $y1
    } else {
        tiles::rect $tap $left $bottom $right $y1
    }
    tiles::rect $tap $left $y2 $right $top
    tiles::rect $tap $left $y1 $x1 $y2
    tiles::rect $tap $x2 $y1 $right $y2

    # CONTACTS
    set inset [expr {($band - $tiles::rule(licon.size)) / 2}]
    set strips [list [list $x1 [expr {$y2 + $inset}] $x2 [expr {$top - $inset}]]]
    if {$gap == 0} {
        lappend strips [list $x1 [expr {$bottom + $inset}] $x2 [expr {$y1 - $inset}]]
    }
    foreach strip $strips {
        foreach layer [list li $contact mcon] {
            tiles::rect $layer {*}$strip
        }
    }

    # METAL
    foreach box [list [list $left $bottom $right $y1] [list $left $y2 $right $top] \
                      [list $left $y1 $x1 $y2] [list $x2 $y1 $right $y2]] {
        tiles::rect metal1 {*}$box
    }
    return [list metal1 $left $bottom $right $y1]
}

# The test sets the output folder before it sources this file.
proc save_case {cell} {
    global output
    tiles::write $cell [file join $output gds] [file join $output mag]
}

# RINGED ROWS
foreach {device kind} {nfet p pfet n} {
    set strip [tiles::mos ${device}_strip ${device}_01v8_lvt 1.0 5.0 2]
    tiles::guard_ring ${device}_ring $kind [dict get $strip bbox]
}
foreach {cell device ring_net source_net} {
    ringed_n      nfet vss  {}
    ringed_p      pfet vdd  {}
    ring_on_vsub  nfet vsub vss
    ring_floating nfet {}   vss
    no_vss_label  nfet vsub {}
    no_vdd_label  pfet vss  {}
} {
    tiles::new_cell $cell
    set strip [tiles::place strip ${device}_strip 0 0]
    set ring [tiles::place ring ${device}_ring 0 0]
    tiles::label [dict get $strip d] d
    tiles::label [dict get $strip g] g
    if {$ring_net ne ""} {
        tiles::label [dict get $ring bottom] $ring_net
    }
    if {$source_net ne ""} {
        tiles::label [dict get $strip s] $source_net
    }
    save_case $cell
}

# The ring's top side carries a second label.
tiles::new_cell ring_shorted
tiles::place strip nfet_strip 0 0
set ring [tiles::place ring nfet_ring 0 0]
tiles::label [dict get $ring bottom] vss
tiles::label [dict get $ring top] vsub
save_case ring_shorted

# OPEN RING
# The same ring with and without a gap in its bottom side.
foreach {cell gap} {closed_ring 0 open_ring 1.0} {
    tiles::new_cell $cell
    gate_paint nfet 0.9 0 0.15
    tiles::label [ring_paint p 0 -0.6 2 1.6 $gap] vss
    save_case $cell
}

# NESTED RINGS
# Each pair is drawn both ways round, so that the ring that decides is not the first one found.
foreach {cell inner outer} {
    nested_vss_inner {p vss}  {p vsub}
    nested_vss_outer {p vsub} {p vss}
    nested_n_inner   {n vss}  {p vsub}
    nested_n_outer   {p vsub} {n vss}
} {
    tiles::new_cell $cell
    gate_paint nfet 0.9 0 0.15
    tiles::label [ring_paint [lindex $inner 0] 0 -0.6 2 1.6] [lindex $inner 1]
    tiles::label [ring_paint [lindex $outer 0] -1.5 -2.1 3.5 3.1] [lindex $outer 1]
    save_case $cell
}

# LATCH-UP DISTANCE
# The hole is 40 um wide and 41 um tall, so the side nearest the gate sets its distance.
foreach {cell type x length} {
    n_inside_left  nfet 14.85  0.15
    n_past_left    nfet 14.855 0.15
    n_inside_right nfet 25.0   0.15
    n_past_right   nfet 24.995 0.15
    p_inside_left  pfet 14.65  0.35
    p_past_left    pfet 14.655 0.35
} {
    tiles::new_cell $cell
    gate_paint $type $x 0 $length
    if {$type eq "nfet"} {
        tiles::label [ring_paint p 0 -20 40 21] vss
    } else {
        tiles::rect nwell -0.6 -20.6 40.6 21.6
        tiles::label [ring_paint n 0 -20 40 21] vdd
    }
    save_case $cell
}

# ONE GATE OUTSIDE
foreach {cell outside inside} {
    outside_left  -5.0 4.0
    outside_right 15.0 3.0
} {
    tiles::new_cell $cell
    gate_paint nfet $outside 0 0.15
    gate_paint nfet $inside 0.5 0.15
    tiles::label [ring_paint p 0 -2 10 3] vss
    save_case $cell
}

# WRONG RING KIND
tiles::new_cell nfet_in_n_ring
gate_paint nfet 0.9 0 0.15
tiles::label [ring_paint n 0 -0.6 2 1.6] vss
save_case nfet_in_n_ring

set strip [tiles::mos pfet_in_p_ring_strip pfet_01v8_lvt 1.0 5.0 2]
tiles::guard_ring pfet_in_p_ring_ring p [dict get $strip bbox]
tiles::new_cell pfet_in_p_ring
tiles::place strip pfet_in_p_ring_strip 0 0
tiles::label [dict get [tiles::place ring pfet_in_p_ring_ring 0 0] bottom] vdd
save_case pfet_in_p_ring

# SEPARATE WELLS
# The ring sits in a well of its own, 2 um clear of the strip's well.
set strip [tiles::mos separate_well_strip pfet_01v8_lvt 1.0 5.0 2]
tiles::new_cell separate_well
tiles::place strip separate_well_strip 0 0
lassign [dict get $strip bbox] x1 y1 x2 y2
set gap [expr {2.0 + 0.18}]
set hole [list [expr {$x1 - $gap}] [expr {$y1 - $gap}] [expr {$x2 + $gap}] [expr {$y2 + $gap}]]
tiles::label [ring_paint n {*}$hole] vdd
lassign $hole x1 y1 x2 y2
set reach [expr {$band + 0.18}]
tiles::rect nwell [expr {$x1 - $reach}] [expr {$y1 - $reach}] [expr {$x2 + $reach}] [expr {$y1 + 0.18}]
tiles::rect nwell [expr {$x1 - $reach}] [expr {$y2 - 0.18}] [expr {$x2 + $reach}] [expr {$y2 + $reach}]
tiles::rect nwell [expr {$x1 - $reach}] $y1 [expr {$x1 + 0.18}] $y2
tiles::rect nwell [expr {$x2 - 0.18}] $y1 [expr {$x2 + $reach}] $y2
save_case separate_well

# NO GATE
tiles::guard_ring bare_ring_ring p {0 0 2 2}
tiles::new_cell bare_ring
tiles::label [dict get [tiles::place ring bare_ring_ring 0 0] bottom] vss
save_case bare_ring

# DELAY CELL
tiles::delay_cell delay_copy
save_case delay_copy
