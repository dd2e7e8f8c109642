namespace eval tiles {
    variable trim_array_defaults {
        -bits 6
        -unit_w 1  -unit_l 1
        -switch_w 0.5  -switch_l 0.15
        -balance {2 2.4 3 10 4 34.7 5 64}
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
    set balance [dict get $options -balance]
    if {[catch {llength $balance} count] || $count % 2} {
        error "balance must be pairs of a bit and an area in um2, got \"$balance\""
    }
    foreach {bit area} $balance {
        if {![regexp {^[0-9]+$} $bit] || $bit >= $bits} {
            error "balance names bit \"$bit\", but the array has bits 0 to [expr {$bits - 1}]"
        }
        if {![string is double -strict $area] || $area < 0} {
            error "balance area of bit $bit must be a number of um2 from 0 up, got \"$area\""
        }
    }
}

# Units of the core in point-mirrored pairs, outer rows first, so that every bit but bit 0 has its
# centroid at the centre. Where the second bit from the top fills at least two whole rows it takes the
# first pairs and the top bit the next; then come the lower bits, and the last pair holds bit 0 and a
# spare unit. The top bit then stands between the second bit and the centre rows, and its plates face
# those of the second bit about as long as those of all lower bits together, so that the coupling of
# the plates moves the steps at the carries far less. Within a row the left half comes first and the
# right half from its end inward, which keeps each bit in one run per row and leaves bit 0 beside the
# centre. Returns the rows, the columns and a dict of {row column} to a bit number or "spare".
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
    set order {}
    for {set bit [expr {$bits - 1}]} {$bit >= 1} {incr bit -1} {
        lappend order $bit
    }
    if {$bits >= 3 && (1 << ($bits - 2)) >= 2 * $columns} {
        set order [lreplace $order 0 1 [lindex $order 1] [lindex $order 0]]
    }
    foreach bit $order {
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

# A binary array of MIM units in a common-centroid core with a border of dummy units. Top plates join
# on the trimmed node, and bottom plates go to nfet switches whose width per unit is the same for every
# bit.
#
# An off bit's bottom plates float, so every femtofarad of its wiring to ground sits in series with its
# units and takes a share of its weight, and wiring that runs beside another bit couples the two. The
# bits of the two centre rows therefore get a switch for each run of units, standing in the gap between
# those rows right at the run, so that their plates reach a drain in a few microns. The bits that fill
# whole rows run on one lane each down a channel in the middle of the core to switches below it.
proc tiles::trim_array {name args} {
    variable trim_array_defaults

    build $name {
        set options [parse_options tiles::trim_array $trim_array_defaults $args]
        check_trim_array $options
        foreach key {bits unit_w unit_l switch_w switch_l balance} {
            set $key [dict get $options -$key]
        }
        lassign [trim_plan $bits] rows columns plan
        mim ${name}_unit $unit_w $unit_l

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
        set bar [expr {max([rule_nm met4.width], $w / 4)}]
        set m4_space [rule_nm met4.space]
        set half_wire [half_down [rule_nm met2.width]]
        set pad_long [half_down [expr {[rule_nm via1.size] + 2 * [rule_nm via1.met1_enclosure_end]}]]
        set track_drop [expr {[via_box via1] + [rule_nm met2.space]}]
        set ring_band [expr {[rule_nm ring.space] + [rule_nm ring.width]}]
        set island_gap [expr {[rule_nm diff.space] + 2 * [rule_nm strap.width]}]
        set rule_m2w [rule_nm met2.width]
        set tab_gap [nm 0.3]
        set share_offset [nm 0.45]
        # Lanes of different bits are spaced several times the metal space to keep their coupling small.
        set lane_pitch [nm 1]
        set gate_pitch [nm 0.6]
        set clear [nm 0.5]
        set boundary_gap [nm 1.5]
        set upper [expr {$rows / 2}]
        set lower [expr {$upper - 1}]
        set half_columns [expr {$columns / 2}]

        # RUNS
        # Units of one owner side by side in a half row share a bottom plate. Runs of the centre rows are
        # local and get a switch each; the other bits fill whole half rows and are remote.
        set runs {}
        for {set row 0} {$row < $rows} {incr row} {
            set row_runs {}
            for {set column 0} {$column < $columns} {incr column} {
                set who [trim_owner $plan $rows $columns $row $column]
                set half [expr {$column < $half_columns ? "left" : "right"}]
                if {[llength $row_runs] && [lindex $row_runs end 0] eq $who && [lindex $row_runs end 2] eq $half} {
                    lset row_runs end 4 $column
                } else {
                    lappend row_runs [list $who $row $half $column $column]
                }
            }
            foreach run $row_runs {
                if {[lindex $run 0] ne "dummy"} {
                    lappend runs $run
                }
            }
        }
        set local_runs {}
        set local {}
        set remote {}
        foreach run $runs {
            lassign $run bit row
            if {$row == $lower || $row == $upper} {
                lappend local_runs $run
                lappend local $bit
            } else {
                lappend remote $bit
            }
        }
        set local [lsort -integer -unique $local]
        set remote [lsort -integer -unique $remote]
        foreach bit $local {
            if {$bit in $remote} {
                error "tiles::trim_array: bit $bit lies both in the centre rows and outside them"
            }
        }

        # SWITCH CELLS
        foreach bit $remote {
            trim_switch ${name}_switch$bit [decimal [expr {$switch_w * (1 << $bit)}]] $switch_l
        }
        foreach run $local_runs {
            lassign $run - - - first last
            set units [expr {$last - $first + 1}]
            if {![info exists run_switch($units)]} {
                set run_switch($units) [trim_switch ${name}_run$units [decimal [expr {$switch_w * $units}]] $switch_l]
            }
        }

        # ISLAND COLUMNS
        # Each local switch stands under one unit of its run, the one nearest the run's middle that no
        # other local switch has taken. Where a row has more runs than free columns, a switch may share
        # a column with one of the other row; the two then stand a little left and right of the unit's
        # middle, so that their gate stubs run side by side.
        set taken [dict create]
        set order [lsort -integer -index 1 [lmap run $local_runs {list $run [expr {[lindex $run 4] - [lindex $run 3]}]}]]
        foreach item $order {
            set run [lindex $item 0]
            lassign $run bit row - first last
            set middle [expr {($first + $last) / 2.0}]
            set candidates {}
            for {set column $first} {$column <= $last} {incr column} {
                lappend candidates [list $column [expr {abs($column - $middle)}]]
            }
            set candidates [lsort -real -index 1 $candidates]
            set chosen ""
            foreach pass {free shared} {
                foreach candidate $candidates {
                    set column [lindex $candidate 0]
                    if {![dict exists $taken $column]} {
                        set chosen $column
                        break
                    }
                    lassign [dict get $taken $column] other_bit other_row
                    if {$pass eq "shared" && [llength [dict get $taken $column]] == 2 && $other_row != $row} {
                        set chosen $column
                        break
                    }
                }
                if {$chosen ne ""} {
                    break
                }
            }
            if {$chosen eq ""} {
                error "tiles::trim_array: no free column for the switch of a run of bit $bit"
            }
            dict lappend taken $chosen $bit $row
            dict set island_column $run $chosen
        }

        # CENTRE GAP
        # Upward from the lower centre row: its tabs, the ring, switches of the lower row turned over so
        # that their gates face up, one gate line per local bit, switches of the upper row, the ring and
        # the tabs of the upper row.
        set below_a 0
        set above_a 0
        set below_b 0
        set above_b 0
        foreach run $local_runs {
            lassign $run - row - first last
            set units [expr {$last - $first + 1}]
            lassign [box_nm [dict get $run_switch($units) content]] - c1 - c2
            if {$row == $lower} {
                set below_a [expr {max($below_a, $c2)}]
                set above_a [expr {max($above_a, -$c1)}]
            } else {
                set below_b [expr {max($below_b, -$c1)}]
                set above_b [expr {max($above_b, $c2)}]
            }
        }
        set line_count [llength $local]
        set gate_zone [expr {2 * $clear + ($line_count - 1) * $track_drop}]
        set ring_floor [expr {$tab + $tab_gap + $ring_band}]
        set line_a [expr {$ring_floor + $below_a}]
        set line_b [expr {$line_a + $above_a + $gate_zone + $below_b}]
        set centre_gap [expr {$line_b + $above_b + $ring_band + $tab_gap + $tab}]
        set shift_y [grid_up [expr {max(0, $centre_gap - ($pitch_y - $l))}]]

        # CHANNEL
        # From the left plate edge: a clearance, the left lanes, a down line for each local gate and one
        # for vss, the right lanes and a clearance. Remote bits take one lane each, on alternate sides
        # from the highest, so that no two lanes of a six-bit array run side by side.
        set lanes [llength $remote]
        set left_lanes [expr {($lanes + 1) / 2}]
        set right_lanes [expr {$lanes / 2}]
        set channel [expr {2 * $clear + ($left_lanes + $right_lanes) * $lane_pitch + ($line_count + 1) * $gate_pitch}]
        set normal_gap [expr {$pitch_x - $w - 2 * $plate}]
        set channel [grid_up [expr {max($channel, $normal_gap)}]]
        set shift_x [expr {$channel - $normal_gap}]

        # GRID
        # Border units are dummies, as is the spare unit of the core.
        set x0 [expr {$plate + $far}]
        set y0 [expr {$tab + $far}]
        for {set column -1} {$column <= $columns} {incr column} {
            set column_x($column) [expr {$x0 + ($column + 1) * $pitch_x + ($column >= $half_columns ? $shift_x : 0)}]
        }
        # Rows of two different remote bits stand further apart, which weakens the coupling of their
        # plates to about that of the top bit's plates to the centre rows.
        set spread 0
        for {set row -1} {$row <= $rows} {incr row} {
            if {$row > 0 && $row < $rows && $row - 1 != $lower && $row != $upper && $row - 1 != $upper && $row != $lower} {
                set below [trim_owner $plan $rows $columns [expr {$row - 1}] 0]
                if {$below ne [trim_owner $plan $rows $columns $row 0]} {
                    incr spread $boundary_gap
                }
            }
            set row_y($row) [expr {$y0 + ($row + 1) * $pitch_y + ($row >= $upper ? $shift_y : 0) + $spread}]
        }

        new_cell $name
        set top_pads {}
        for {set row -1} {$row <= $rows} {incr row} {
            set y $row_y($row)
            set row_runs {}
            for {set column -1} {$column <= $columns} {incr column} {
                set x $column_x($column)
                set who [trim_owner $plan $rows $columns $row $column]
                set unit [place u${row}_$column ${name}_unit [um $x] [um $y]]
                set top [box_nm [lrange [dict get $unit top] 1 end]]
                set half [expr {$column < $half_columns ? "left" : "right"}]
                if {[llength $row_runs] && [lindex $row_runs end 0] eq $who && [lindex $row_runs end 1] eq $half} {
                    lset row_runs end 3 $column
                } else {
                    lappend row_runs [list $who $half $column $column]
                }

                # A dummy's bottom plate is tied to its top plate below the unit, and so to the node.
                if {$who eq "dummy"} {
                    set cx [expr {$x + [half_down $w]}]
                    set vy [expr {$y - $via3_clear}]
                    paint_nm metal3 [expr {$cx - $pad3}] [expr {$y - $tab}] [expr {$cx + $pad3}] $y
                    via via3 $cx $vy h v
                    lassign $top t1 - t3 t4
                    paint_nm metal4 $t1 [expr {$vy - [half_down [via_box via3]]}] $t3 $t4
                }
                lappend top_pads $row $top
            }
            foreach run $row_runs {
                lassign $run - - first last
                paint_nm metal3 [expr {$column_x($first) - $plate}] [expr {$y - $plate}] \
                    [expr {$column_x($last) + $w + $plate}] [expr {$y + $l + $plate}]
            }
        }
        lassign [box_nm [extent]] array_x1 array_y1 array_x2 array_y2

        # CHANNEL PLACES
        set channel_x1 [expr {$column_x([expr {$half_columns - 1}]) + $w + $plate}]
        set channel_x2 [expr {$channel_x1 + $channel}]
        set index 0
        foreach bit [lsort -integer -decreasing $remote] {
            set place [expr {$index / 2}]
            if {$index % 2 == 0} {
                set lane_side($bit) left
                set lane($bit) [expr {$channel_x1 + $clear + $place * $lane_pitch + [half_down $lane_pitch]}]
            } else {
                set lane_side($bit) right
                set lane($bit) [expr {$channel_x2 - $clear - $place * $lane_pitch - [half_down $lane_pitch]}]
            }
            incr index
        }
        set x [expr {$channel_x1 + $clear + $left_lanes * $lane_pitch + [half_down $gate_pitch]}]
        foreach bit $local {
            set gate_x($bit) $x
            set x [expr {$x + $gate_pitch}]
        }
        set vss_x $x

        # LOCAL SWITCHES
        set y_low [expr {$row_y($lower) + $l}]
        set base_a [expr {$y_low + $line_a}]
        set base_b [expr {$y_low + $line_b}]
        set index 0
        foreach bit $local {
            set line_y($bit) [expr {$base_a + $above_a + $clear + $index * $track_drop}]
            set line_reach($bit) [list $gate_x($bit)]
            incr index
        }
        set boxes [list [list $channel_x1 [expr {$base_a - $below_a}] $channel_x2 [expr {$base_b + $above_b}]]]
        set index 0
        foreach run $local_runs {
            lassign $run bit row - first last
            set units [expr {$last - $first + 1}]
            set cell ${name}_run$units
            set column [dict get $island_column $run]
            set x [expr {$column_x($column) + [half_down $w]}]
            if {[llength [dict get $taken $column]] > 2} {
                set x [expr {$x + ($row == $lower ? -$share_offset : $share_offset)}]
            }
            set drain_x [center [box_nm [lrange [dict get $run_switch($units) drain] 1 end]]]
            if {$row == $lower} {
                set placed [place run$index $cell [um [expr {$x - $drain_x}]] [um $base_a] FS]
            } else {
                set placed [place run$index $cell [um [expr {$x - $drain_x}]] [um $base_b]]
            }
            set island_box($index) [box_nm [dict get $placed bbox]]
            lappend boxes $island_box($index)
            foreach key {drain gate source} {
                set part($index,$key) [box_nm [lrange [dict get $placed $key] 1 end]]
            }
            lassign $part($index,drain) - d2 - d4
            lassign $part($index,gate) - g2 - g4
            set gate_pad [middle $part($index,gate) y]

            # plate tab, via and drop onto the drain
            if {$row == $lower} {
                set y $y_low
                paint_nm metal3 [expr {$x - $pad3}] $y [expr {$x + $pad3}] [expr {$y + $tab}]
                set vy [expr {$y + $via2_clear}]
                set land [expr {$d2 + $pad_long}]
            } else {
                set y $row_y($row)
                paint_nm metal3 [expr {$x - $pad3}] [expr {$y - $tab}] [expr {$x + $pad3}] $y
                set vy [expr {$y - $via2_clear}]
                set land [expr {$d4 - $pad_long}]
            }
            via via2 $x $vy v v
            paint_nm metal2 [expr {$x - $half_wire}] [expr {min($vy, $land)}] [expr {$x + $half_wire}] [expr {max($vy, $land)}]
            via via1 $x $land v v

            # gate pad to its line
            set ly $line_y($bit)
            paint_nm metal2 [expr {$x - $half_wire}] [expr {min($gate_pad, $ly)}] [expr {$x + $half_wire}] [expr {max($gate_pad, $ly)}]
            via via1 $x $ly h h
            lappend line_reach($bit) $x
            set side($index) $row
            set run_at($index) [list $bit $row $first $last $x]
            incr index
        }
        set content [bound {*}$boxes]
        guard_ring ${name}_ring_mid p [box_um $content]
        set ring_mid [place ring_mid ${name}_ring_mid 0 0]
        set floor [ring_inner $ring_mid bottom]
        set ceiling [ring_inner $ring_mid top]
        for {set index 0} {$index < [llength $local_runs]} {incr index} {
            lassign $part($index,source) x1 y1 x2 y2
            if {$side($index) == $lower} {
                paint_nm metal1 $x1 $floor $x2 $y1
            } else {
                paint_nm metal1 $x1 $y2 $x2 $ceiling
            }
        }
        foreach bit $local {
            set ly $line_y($bit)
            paint_nm metal1 [tcl::mathfunc::min {*}$line_reach($bit)] [expr {$ly - $half_wire}] \
                [tcl::mathfunc::max {*}$line_reach($bit)] [expr {$ly + $half_wire}]
            via via1 $gate_x($bit) $ly h v
        }

        # BALANCE OF THE LOCAL RUNS
        # A run whose bit has a balance area gets a metal2 plate on its net over a metal1 plate on the
        # ring, inside the ring beside its switch and within its own columns, joined to its drain
        # connection along the band. The plate adds capacitance to ground and brings the off-state share
        # of the bit's weight to that of the other bits.
        set band [rule_nm ring.width]
        set keep [nm 0.4]
        set enclose [rule_nm via1.met1_enclosure_end]
        lassign [box_nm [dict get $ring_mid inside]] inside_x1 - inside_x2 -
        foreach bit $local {
            set count($bit) 0
        }
        for {set index 0} {$index < [llength $local_runs]} {incr index} {
            incr count([lindex $run_at($index) 0])
        }
        for {set index 0} {$index < [llength $local_runs]} {incr index} {
            lassign $run_at($index) bit row first last x
            if {![dict exists $balance $bit] || [dict get $balance $bit] == 0} {
                continue
            }
            if {$row == $lower} {
                set y1 $floor
                set y2 [expr {$base_a + $above_a}]
            } else {
                set y1 [expr {$base_b - $below_b}]
                set y2 $ceiling
            }
            set width [grid_up [expr {[nm [dict get $balance $bit]] * 1000.0 / $count($bit) / ($y2 - $y1)}]]
            lassign $island_box($index) i1 - i3 -
            set span_left [expr {max($column_x($first) - $plate, $inside_x1 + $keep)}]
            set span_right [expr {min($column_x($last) + $w + $plate, $inside_x2 - $keep)}]
            set rooms [lsort -integer -decreasing -index 0 [list \
                [list [expr {$i1 - $keep - $span_left}] left] [list [expr {$span_right - $i3 - $keep}] right]]]
            foreach room $rooms {
                lassign $room space where
                set part_width [expr {min($width, max(0, $space))}]
                if {$part_width < $rule_m2w || $width <= 0} {
                    continue
                }
                if {$where eq "left"} {
                    set xa [expr {$i1 - $keep - $part_width}]
                } else {
                    set xa [expr {$i3 + $keep}]
                }
                set xb [expr {$xa + $part_width}]
                paint_nm metal2 $xa $y1 $xb $y2
                if {$row == $lower} {
                    paint_nm metal1 [expr {$xa - $enclose}] [expr {$y1 - $band}] [expr {$xb + $enclose}] [expr {$y2 + $enclose}]
                    paint_nm metal2 [expr {min($x, $xa)}] [expr {$floor - $band}] [expr {max($x, $xb)}] $floor
                } else {
                    paint_nm metal1 [expr {$xa - $enclose}] [expr {$y1 - $enclose}] [expr {$xb + $enclose}] [expr {$y2 + $band}]
                    paint_nm metal2 [expr {min($x, $xa)}] $ceiling [expr {max($x, $xb)}] [expr {$ceiling + $band}]
                }
                set width [expr {$width - $part_width}]
            }
            if {$width > 0} {
                error "tiles::trim_array: the balance of bit $bit does not fit beside the switches of its runs"
            }
        }

        # REMOTE TRACKS
        # A half row of a remote bit drops from a tab below its end unit at the channel to a track under
        # the row, which runs to the bit's lane, across the channel where the lane is on the far side.
        lassign [box_nm [dict get $ring_mid bbox]] - ring_y1 - ring_y2
        foreach bit $remote {
            set reach($bit) {}
        }
        foreach run $runs {
            lassign $run bit row half first last
            if {$bit ni $remote} {
                continue
            }
            set end [expr {$half eq "left" ? $last : $first}]
            set x [expr {$column_x($end) + [half_down $w]}]
            set y $row_y($row)
            paint_nm metal3 [expr {$x - $pad3}] [expr {$y - $tab}] [expr {$x + $pad3}] $y
            set vy [expr {$y - $via2_clear}]
            via via2 $x $vy v v
            set ty [expr {$y - $tab - $track_drop}]
            if {$ty > $ring_y1 - $clear && $ty < $ring_y2 + $clear} {
                error "tiles::trim_array: a track of bit $bit would cross the ring of the centre gap"
            }
            paint_nm metal2 [expr {$x - $half_wire}] $ty [expr {$x + $half_wire}] $vy
            via via1 $x $ty h h
            set lx $lane($bit)
            paint_nm metal1 [expr {min($x, $lx)}] [expr {$ty - $half_wire}] [expr {max($x, $lx)}] [expr {$ty + $half_wire}]
            via via1 $lx $ty h v
            lappend reach($bit) $ty
        }

        # TRIMMED NODE
        # A metal4 bar runs over each row just above its units and takes the top plate of every unit,
        # dummies included; a spine left of the core joins the bars. The plates of the bits then face
        # the node, not floating metal, at the border and at the spare unit.
        set spine_x [expr {$x0 + $pitch_x - $far / 2}]
        set spine_high {}
        foreach {row box} $top_pads {
            lassign $box t1 - t3 t4
            set bar_y [expr {$row_y($row) + $l + $plate + $m4_space}]
            paint_nm metal4 $t1 $t4 $t3 [expr {$bar_y + $bar}]
            set left [expr {$spine_x - [half_down $bar]}]
            paint_nm metal4 [expr {min($left, $column_x(-1))}] $bar_y [expr {$column_x($columns) + $w}] [expr {$bar_y + $bar}]
            lappend spine_high [expr {$bar_y + $bar}]
        }
        set spine [list [expr {$spine_x - [half_down $bar]}] $array_y1 [expr {$spine_x - [half_down $bar] + $bar}] \
                        [tcl::mathfunc::max {*}$spine_high]]
        paint_nm metal4 {*}$spine

        # REMOTE SWITCHES
        # Each side's switches stand below its lanes, tops on one line, the innermost lane's drain right
        # under it and the others outward. An outer lane turns outward above the switches, higher than
        # the lane inside it, so that no turn crosses a lane.
        set labels {}
        if {[llength $remote]} {
            set turn_top [expr {$array_y1 - $clear}]
            set switch_top [expr {$turn_top - $left_lanes * $lane_pitch - $clear - $ring_band}]
            set boxes [list [list $channel_x1 $switch_top $channel_x2 $switch_top]]
            foreach half {left right} {
                set order [lreverse [lmap bit [lsort -integer -decreasing $remote] {
                    expr {$lane_side($bit) eq $half ? $bit : [continue]}}]]
                set edge {}
                set turn [expr {$turn_top - ([llength $order] - 1) * $lane_pitch}]
                foreach bit $order {
                    set box [box_nm [dict get [ports ${name}_switch$bit] content]]
                    set drain [center [box_nm [lrange [dict get [ports ${name}_switch$bit] drain] 1 end]]]
                    if {$edge eq ""} {
                        set dx [expr {$lane($bit) - $drain}]
                    } elseif {$half eq "left"} {
                        set dx [expr {$edge - $island_gap - [lindex $box 2]}]
                    } else {
                        set dx [expr {$edge + $island_gap - [lindex $box 0]}]
                    }
                    set dy [expr {$switch_top - [lindex $box 3]}]
                    set placed [place sw$bit ${name}_switch$bit [um $dx] [um $dy]]
                    foreach key {drain gate source} {
                        set part($bit,$key) [box_nm [lrange [dict get $placed $key] 1 end]]
                    }
                    lappend boxes [shift $box $dx $dy]
                    set edge [expr {$half eq "left" ? $dx + [lindex $box 0] : $dx + [lindex $box 2]}]

                    # lane down to its turn, over to the drain and down onto it
                    set x $lane($bit)
                    set drop [center $part($bit,drain)]
                    lassign $part($bit,drain) - - - d4
                    set high [tcl::mathfunc::max {*}$reach($bit)]
                    paint_nm metal2 [expr {$x - $half_wire}] [expr {$turn - $half_wire}] [expr {$x + $half_wire}] $high
                    paint_nm metal2 [expr {min($x, $drop) - $half_wire}] [expr {$turn - $half_wire}] \
                        [expr {max($x, $drop) + $half_wire}] [expr {$turn + $half_wire}]
                    paint_nm metal2 [expr {$drop - $half_wire}] [expr {$d4 - $pad_long}] [expr {$drop + $half_wire}] [expr {$turn + $half_wire}]
                    via via1 $drop [expr {$d4 - $pad_long}] v v
                    set turn [expr {$turn + $lane_pitch}]
                }
            }
            guard_ring ${name}_ring_low p [box_um [bound {*}$boxes]]
            set ring_low [place ring_low ${name}_ring_low 0 0]
            set low_inner [ring_inner $ring_low bottom]
            foreach bit $remote {
                lassign $part($bit,source) x1 y1 x2 -
                paint_nm metal1 $x1 $low_inner $x2 $y1
            }
            lassign [box_nm [lrange [dict get $ring_low top] 1 end]] - r2 - r4
            set vss_y [middle [list 0 $r2 0 $r4] y]

            # Balance of a remote bit: a metal2 plate on its net over a metal1 plate on the ring, beside
            # the ring on the side of its lane, joined to the lane above the ring.
            lassign [box_nm [dict get $ring_low bbox]] ring_x1 - ring_x2 ring_top
            foreach bit $remote {
                if {![dict exists $balance $bit] || [dict get $balance $bit] == 0} {
                    continue
                }
                set outer [lindex [lsort -integer -decreasing [lmap other $remote {
                    expr {$lane_side($other) eq $lane_side($bit) ? $other : [continue]}}]] 0]
                if {$outer != $bit} {
                    error "tiles::trim_array: only the outermost lane of a side takes a balance plate"
                }
                set side_length [grid_up [expr {sqrt([dict get $balance $bit]) * 1000}]]
                set inset [rule_nm via1.met1_enclosure_end]
                if {$lane_side($bit) eq "left"} {
                    set plate2 [list [expr {$ring_x1 - $clear - $side_length}] [expr {$ring_top - $side_length}] \
                                     [expr {$ring_x1 - $clear}] $ring_top]
                    paint_nm metal1 [expr {[lindex $plate2 0] - $inset}] [expr {[lindex $plate2 1] - $inset}] \
                        [expr {$ring_x1 + $band}] [expr {$ring_top + $inset}]
                    set reach_x [expr {[lindex $plate2 2] - $half_wire}]
                } else {
                    set plate2 [list [expr {$ring_x2 + $clear}] [expr {$ring_top - $side_length}] \
                                     [expr {$ring_x2 + $clear + $side_length}] $ring_top]
                    paint_nm metal1 [expr {$ring_x2 - $band}] [expr {[lindex $plate2 1] - $inset}] \
                        [expr {[lindex $plate2 2] + $inset}] [expr {$ring_top + $inset}]
                    set reach_x [expr {[lindex $plate2 0] + $half_wire}]
                }
                paint_nm metal2 {*}$plate2
                set link_y [expr {$turn_top + $half_wire}]
                set x $lane($bit)
                paint_nm metal2 [expr {min($x, $reach_x) - $half_wire}] [expr {$link_y - $rule_m2w}] \
                    [expr {max($x, $reach_x) + $half_wire}] $link_y
                paint_nm metal2 [expr {$reach_x - $half_wire}] $ring_top [expr {$reach_x + $half_wire}] $link_y
            }
            lappend labels vss metal1 [box_nm [lrange [dict get $ring_low bottom] 1 end]]
        } else {
            set vss_y [expr {$array_y1 - $clear}]
        }

        # VSS OF THE CENTRE RING
        via via1 $vss_x [expr {$floor - [half_down [rule_nm ring.width]]}] v v
        paint_nm metal2 [expr {$vss_x - $half_wire}] $vss_y [expr {$vss_x + $half_wire}] $floor
        via via1 $vss_x $vss_y h h

        # PORTS
        lassign [box_nm [extent]] cell_x1 cell_y1 cell_x2 cell_y2
        if {![llength $remote]} {
            set pad [list [expr {$vss_x - [half_down [via_box via1]]}] $cell_y1 \
                          [expr {$vss_x + [half_down [via_box via1]]}] [expr {$cell_y1 + [via_box via1]}]]
            paint_nm metal2 [expr {$vss_x - $half_wire}] [lindex $pad 1] [expr {$vss_x + $half_wire}] $vss_y
            via via1 $vss_x [middle $pad y] h h
            lappend labels vss metal1 $pad
        }
        lappend labels top metal4 $spine
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$bit in $local} {
                set x $gate_x($bit)
                set high $line_y($bit)
            } else {
                set x [center $part($bit,gate)]
                set high [lindex $part($bit,gate) 3]
            }
            paint_nm metal2 [expr {$x - $half_wire}] $cell_y1 [expr {$x + $half_wire}] $high
            lappend labels trim$bit metal2 [list [expr {$x - $half_wire}] $cell_y1 [expr {$x + $half_wire}] [expr {$cell_y1 + [rule_nm met2.width]}]]
        }
        return [finish $name $labels]
    }
}
