set length 1.0
set width 5.0
set fingers 2

if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root tiles]
    package require tiles

    # DEVICES
    set strip [tiles::mos prow_strip pfet_01v8_lvt $length $width $fingers]
    tiles::guard_ring prow_ring n [dict get $strip bbox]

    # ASSEMBLY
    tiles::new_cell prow
    set strip [tiles::place strip prow_strip 0 0]
    set ring [tiles::place ring prow_ring 0 0]

    # SOURCE TO RAIL
    lassign [dict get $strip s] layer x1 y1 x2 y2
    lassign [dict get $ring top] layer ring_x1 ring_y1 ring_x2 ring_y2
    tiles::rect metal1 $x1 $y1 $x2 $ring_y1

    # PORTS
    tiles::label [dict get $strip d] d
    tiles::label [dict get $strip g] g
    tiles::label [dict get $ring bottom] vdd

    tiles::write prow [file join $root build gds] [file join $root build mag]
} problem]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
