namespace eval tiles {
    variable trim_array_defaults {
        -bits 6
        -unit_w 1  -unit_l 1
        -switch_w 0.5  -switch_l 0.15
    }
}

proc tiles::check_trim_array {options} {
    set bits [dict get $options -bits]
    if {![regexp {^[1-9][0-9]*$} $bits] || $bits > 8} {
        error "bits must be a whole number from 1 to 8, got \"$bits\""
    }
    check_mim [dict get $options -unit_w] [dict get $options -unit_l]
    if {[catch {check_mos nfet_01v8_lvt [dict get $options -switch_l] [dict get $options -switch_w] 1} problem]} {
        error "switch: $problem"
    }
}

# Units of the core in point-mirrored pairs, outer rows first. The top bit takes the first pairs, each
# lower bit the next, and the last pair holds bit 0 and a spare unit, so that every bit but bit 0 has
# its centroid at the centre. Within a row the left half comes first and the right half from its end
# inward, which keeps each bit in one run per row and leaves bit 0 beside the centre. Returns the rows,
# the columns and a dict of {row column} to a bit number or "spare".
proc tiles::trim_plan {bits} {
    set rows [expr {1 << ($bits / 2)}]
    set columns [expr {1 << (($bits + 1) / 2)}]
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        set mirror_row [expr {$rows - 1 - $row}]
        if {$mirror_row < $row} {
            break
        }
        set order {}
        for {set column 0} {$column < $columns / 2} {incr column} {
            lappend order $column
        }
        for {set column [expr {$columns - 1}]} {$column >= $columns / 2} {incr column -1} {
            lappend order $column
        }
        foreach column $order {
            set mirror_column [expr {$columns - 1 - $column}]
            if {$mirror_row == $row && $mirror_column <= $column} {
                continue
            }
            lappend pairs [list $row $column] [list $mirror_row $mirror_column]
        }
    }
    set plan [dict create]
    set index 0
    for {set bit [expr {$bits - 1}]} {$bit >= 1} {incr bit -1} {
        for {set k 0} {$k < (1 << ($bit - 1))} {incr k} {
            dict set plan [lindex $pairs $index] $bit
            dict set plan [lindex $pairs [expr {$index + 1}]] $bit
            incr index 2
        }
    }
    dict set plan [lindex $pairs $index] 0
    dict set plan [lindex $pairs [expr {$index + 1}]] spare
    return [list $rows $columns $plan]
}

# The bit of a unit of the grid, or dummy for the border and the spare unit.
proc tiles::trim_owner {plan rows columns row column} {
    if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
        return dummy
    }
    set value [dict get $plan [list $row $column]]
    return [expr {$value eq "spare" ? "dummy" : $value}]
}

# One switch island S G D, its gate contacted under the drain column and taken down on metal2. Its ports
# are the drain and source stripes, the gate pad on metal2 and the content box for its ring.
proc tiles::trim_switch {name w l} {
    build $name {
        set island [strip ${name}_island nfet_01v8_lvt $w [list vss [list g $l] d]]
        set half_cut [half_down [rule_nm licon.size]]
        set poly_side [rule_nm licon.poly_enclosure]
        set poly_end [rule_nm licon.poly_enclosure_end]
        set endcap [rule_nm poly.endcap]
        set pad_long [half_down [expr {[rule_nm via1.size] + 2 * [rule_nm via1.met1_enclosure_end]}]]
        foreach key {c0 c1 g0} {
            set box($key) [box_nm [lrange [dict get $island $key] 1 end]]
        }
        set stripe_bottom [lindex $box(c1) 1]
        set gate_y [gate_row nfet_01v8_lvt $stripe_bottom]

        new_cell $name
        place island ${name}_island 0 0

        # gate bar under the drain column
        set x [center $box(c1)]
        lassign $box(g0) g1 - g2 -
        set bar_right [expr {$x + $half_cut + $poly_end}]
        paint_nm poly $g1 [expr {$gate_y - $half_cut - $poly_side}] $bar_right [expr {$gate_y + $half_cut + $poly_side}]
        paint_nm poly $g1 [expr {$gate_y + $half_cut + $poly_side}] $g2 -$endcap
        gate_contact $x $gate_y h
        set pads [via via1 $x $gate_y v v]

        set result [dict create \
            drain [port_um metal1 $box(c1)] \
            gate [port_um metal2 [dict get $pads metal2]] \
            source [port_um metal1 $box(c0)] \
            content [box_um [list 0 [expr {$gate_y - $pad_long}] [lindex [box_nm [extent]] 2] [lindex [box_nm [extent]] 3]]] \
            bbox [extent]]
        ports $name $result
        return $result
    }
}

# A binary array of MIM units in a common-centroid core with a border of dummy units, and an nfet switch
# per bit. Top plates join on the trimmed node; each bit's bottom plates run to the drain of its switch,
# whose width per unit is the same for every bit.
proc tiles::trim_array {name args} {
    variable trim_array_defaults

    build $name {
        set options [parse_options tiles::trim_array $trim_array_defaults $args]
        check_trim_array $options
        foreach key {bits unit_w unit_l switch_w switch_l} {
            set $key [dict get $options -$key]
        }
        lassign [trim_plan $bits] rows columns plan
        mim ${name}_unit $unit_w $unit_l
        for {set bit 0} {$bit < $bits} {incr bit} {
            set switch($bit) [trim_switch ${name}_switch$bit [decimal [expr {$switch_w * (1 << $bit)}]] $switch_l]
        }

        # RULES IN NM
        set w [nm $unit_w]
        set l [nm $unit_l]
        set plate [rule_nm capm.met3_enclosure]
        set far [rule_nm capm.met3_space]
        set via2_clear [expr {[rule_nm capm.via2_space] + [half_down [via_box via2]]}]
        set pad3 [half_down [expr {[rule_nm via2.size] + 2 * [rule_nm via2.met3_enclosure]}]]
        set via3_clear [expr {[rule_nm capm.via3_space] + [half_down [rule_nm via3.size]]}]
        set tab [expr {max($via2_clear + $pad3, $via3_clear + [half_down [rule_nm via3.size]] + [rule_nm via3.met3_enclosure_end])}]
        set pitch_x [expr {$w + $plate + $far}]
        set pitch_y [expr {$l + $tab + $far}]
        set track_pitch [expr {[via_box via1] + [rule_nm met2.space]}]
        set bar [expr {max([rule_nm met4.width], $w / 4)}]
        set m4_space [rule_nm met4.space]
        set half_wire [half_down [rule_nm met2.width]]
        set m1_pitch [expr {[via_box via1] + [rule_nm met1.space]}]

        # GRID
        # Border units are dummies, as is the spare unit of the core. Each run of units with one owner
        # in a row shares one bottom plate.
        set x0 [expr {$plate + $far}]
        set y0 [expr {$tab + $far}]

        new_cell $name
        set top_pads {}
        for {set row -1} {$row <= $rows} {incr row} {
            set y [expr {$y0 + ($row + 1) * $pitch_y}]
            set runs {}
            for {set column -1} {$column <= $columns} {incr column} {
                set x [expr {$x0 + ($column + 1) * $pitch_x}]
                set who [trim_owner $plan $rows $columns $row $column]
                set unit [place u${row}_$column ${name}_unit [um $x] [um $y]]
                set top [box_nm [lrange [dict get $unit top] 1 end]]
                if {[llength $runs] && [lindex $runs end 0] eq $who} {
                    lset runs end 2 $x
                } else {
                    lappend runs [list $who $x $x]
                }

                if {$who eq "dummy"} {
                    # dummy top plate tied to its own bottom plate below the unit
                    set cx [expr {$x + [half_down $w]}]
                    set vy [expr {$y - $via3_clear}]
                    paint_nm metal3 [expr {$cx - $pad3}] [expr {$y - $tab}] [expr {$cx + $pad3}] $y
                    via via3 $cx $vy h v
                    lassign $top t1 - t3 t4
                    paint_nm metal4 $t1 [expr {$vy - [half_down [via_box via3]]}] $t3 $t4
                } else {
                    lappend top_pads $row $top
                }
            }

            # plates, and the via2 of each active run at its first unit
            set active {}
            foreach run $runs {
                lassign $run who first last
                paint_nm metal3 [expr {$first - $plate}] [expr {$y - $plate}] [expr {$last + $w + $plate}] [expr {$y + $l + $plate}]
                if {$who ne "dummy"} {
                    lappend active $who [expr {$first + [half_down $w]}]
                }
            }
            set row_runs($row) $active
            set row_y($row) $y
        }
        lassign [box_nm [extent]] array_x1 array_y1 array_x2 array_y2

        # BOTTOM PLATES
        # The via2 of each run drops on metal2 to its own track below the row. The rightmost run takes
        # the highest track, so that no drop crosses a track.
        set bus_x0 [expr {$array_x2 + $far}]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set bus_x($bit) [expr {$bus_x0 + $bit * $m1_pitch}]
            set bus_top($bit) {}
        }
        for {set row 0} {$row < $rows} {incr row} {
            set y $row_y($row)
            set runs {}
            foreach {bit x} $row_runs($row) {
                lappend runs [list $x $bit]
            }
            set k 0
            foreach run [lsort -integer -decreasing -index 0 $runs] {
                lassign $run x bit
                set vy [expr {$y - $via2_clear}]
                paint_nm metal3 [expr {$x - $pad3}] [expr {$y - $tab}] [expr {$x + $pad3}] $y
                via via2 $x $vy v v
                set ty [expr {$y - $tab - $track_pitch * ($k + 1)}]
                paint_nm metal2 [expr {$x - $half_wire}] $ty [expr {$x + $half_wire}] $vy
                via via1 $x $ty h h
                via via1 $bus_x($bit) $ty h v
                paint_nm metal1 $x [expr {$ty - $half_wire}] $bus_x($bit) [expr {$ty + $half_wire}]
                lappend bus_top($bit) $ty
                incr k
            }
        }

        # TRIMMED NODE
        # A metal4 bar runs over each row just above its units and takes the top plate of every active
        # unit; a spine left of the core joins the bars.
        set spine_x [expr {$x0 + $pitch_x - $far / 2}]
        set spine_high {}
        foreach {row box} $top_pads {
            lassign $box t1 - t3 t4
            set bar_y [expr {$row_y($row) + $l + $plate + $m4_space}]
            paint_nm metal4 $t1 $t4 $t3 [expr {$bar_y + $bar}]
            set left [expr {$spine_x - [half_down $bar]}]
            paint_nm metal4 $left $bar_y [expr {$x0 + $columns * $pitch_x + $w}] [expr {$bar_y + $bar}]
            lappend spine_high [expr {$bar_y + $bar}]
        }
        set spine [list [expr {$spine_x - [half_down $bar]}] $array_y1 [expr {$spine_x - [half_down $bar] + $bar}] \
                        [tcl::mathfunc::max {*}$spine_high]]
        paint_nm metal4 {*}$spine

        # SWITCHES
        # Bit 0 sits leftmost and its bus innermost, so that no turn of one bus crosses another.
        set gap [expr {[rule_nm diff.space] + 2 * [rule_nm strap.width]}]
        set turn_top [expr {$array_y1 - $far}]
        set tallest [nm [expr {$switch_w * (1 << ($bits - 1))}]]
        set switch_y [expr {$turn_top - ($bits + 1) * $m1_pitch - $tallest}]
        set x [expr {$x0 + $pitch_x}]
        set content {}
        for {set bit 0} {$bit < $bits} {incr bit} {
            set placed [place sw$bit ${name}_switch$bit [um $x] [um $switch_y]]
            foreach key {drain gate source} {
                set part($bit,$key) [box_nm [lrange [dict get $placed $key] 1 end]]
            }
            lappend content {*}[box_nm [dict get $placed content]]
            lassign [box_nm [dict get $placed bbox]] - - x2 -
            set x [expr {$x2 + $gap}]
        }
        set content_box [list [tcl::mathfunc::min {*}[lmap {a b c d} $content {set a}]] \
                              [tcl::mathfunc::min {*}[lmap {a b c d} $content {set b}]] \
                              [tcl::mathfunc::max {*}[lmap {a b c d} $content {set c}]] \
                              [tcl::mathfunc::max {*}[lmap {a b c d} $content {set d}]]]
        guard_ring ${name}_ring p [box_um $content_box]
        set ring [place ring ${name}_ring 0 0]
        set vss_inner [ring_inner $ring bottom]
        for {set bit 0} {$bit < $bits} {incr bit} {
            lassign $part($bit,source) x1 y1 x2 -
            paint_nm metal1 $x1 $vss_inner $x2 $y1
        }

        # BUSES
        for {set bit 0} {$bit < $bits} {incr bit} {
            set turn [expr {$turn_top - $bit * $m1_pitch}]
            set top [tcl::mathfunc::max {*}$bus_top($bit)]
            set x $bus_x($bit)
            paint_nm metal2 [expr {$x - $half_wire}] [expr {$turn - $half_wire}] [expr {$x + $half_wire}] $top
            lassign $part($bit,drain) d1 - d2 d4
            set drop [center $part($bit,drain)]
            paint_nm metal2 [expr {$drop - $half_wire}] [expr {$turn - $half_wire}] [expr {$x + $half_wire}] [expr {$turn + $half_wire}]
            paint_nm metal2 [expr {$drop - $half_wire}] $d4 [expr {$drop + $half_wire}] [expr {$turn + $half_wire}]
            set landing [expr {$d4 - [half_down [expr {[rule_nm via1.size] + 2 * [rule_nm via1.met1_enclosure_end]}]]}]
            via via1 $drop $landing v v
        }

        # PORTS
        lassign [box_nm [extent]] cell_x1 cell_y1 cell_x2 cell_y2
        set labels [list top metal4 $spine]
        for {set bit 0} {$bit < $bits} {incr bit} {
            lassign $part($bit,gate) g1 g2 g3 g4
            set stub [list [expr {[center $part($bit,gate)] - $half_wire}] $cell_y1 [expr {[center $part($bit,gate)] + $half_wire}] $g4]
            paint_nm metal2 {*}$stub
            lappend labels trim$bit metal2 [list [lindex $stub 0] $cell_y1 [lindex $stub 2] [expr {$cell_y1 + [rule_nm met2.width]}]]
        }
        lappend labels vss metal1 [box_nm [lrange [dict get $ring bottom] 1 end]]
        return [finish $name $labels]
    }
}
