namespace eval tiles {
    variable delay_cell_defaults {
        -pw_w 10  -pw_l 0.35
        -n_w 8    -nw_l 0.15  -ns_l 1
        -cap_w 1  -cap_l 1
    }
}

# A gate contact centred on x y (nm): the caller's poly must enclose the cut. Returns the met1 box.
proc tiles::gate_contact {x y {axis h}} {
    set half [half_down [rule_nm licon.size]]
    set li_over [rule_nm li.enclosure_end]
    set side [rule_nm met1.mcon_enclosure]
    set end [rule_nm met1.mcon_enclosure_end]
    set cut [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    paint_nm pc {*}$cut
    paint_nm mcon {*}$cut
    if {$axis eq "h"} {
        paint_nm li [expr {$x - $half - $li_over}] [expr {$y - $half}] [expr {$x + $half + $li_over}] [expr {$y + $half}]
        set metal [list [expr {$x - $half - $end}] [expr {$y - $half - $side}] [expr {$x + $half + $end}] [expr {$y + $half + $side}]]
    } else {
        paint_nm li [expr {$x - $half}] [expr {$y - $half - $li_over}] [expr {$x + $half}] [expr {$y + $half + $li_over}]
        set metal [list [expr {$x - $half - $side}] [expr {$y - $half - $end}] [expr {$x + $half + $side}] [expr {$y + $half + $end}]]
    }
    paint_nm metal1 {*}$metal
    return $metal
}

proc tiles::center {box} {
    lassign $box x1 - x2 -
    return [expr {($x1 + $x2) / 2}]
}

# Two current-starved inverters in series. Only the NMOS side is starved: each stage has a pfet
# switch, an nfet switch and an nfet starving device in series on one strip, and a MIM load.
proc tiles::delay_cell {name args} {
    variable delay_cell_defaults

    build $name {
        set options [parse_options tiles::delay_cell $delay_cell_defaults $args]
        check_delay_cell $options
        foreach key {pw_w pw_l n_w nw_l ns_l cap_w cap_l} {
            set $key [dict get $options -$key]
        }

        # STRIPS
        set nmos [strip ${name}_n nfet_01v8_lvt $n_w [list \
            vss [list vss $ns_l] vss [list vn $ns_l] - [list in $nw_l] mid [list in $nw_l] - [list vn $ns_l] \
            vss [list vn $ns_l] - [list mid $nw_l] out [list mid $nw_l] - [list vn $ns_l] vss [list vss $ns_l] vss]]
        set pmos [strip ${name}_p pfet_01v8_lvt $pw_w [list \
            vdd [list vdd $pw_l] vdd [list in $pw_l] mid [list in $pw_l] vdd [list vdd $pw_l] vdd]]
        mim ${name}_cap $cap_w $cap_l

        # RULES IN NM
        set half_cut [half_down [rule_nm licon.size]]
        set poly_side [rule_nm licon.poly_enclosure]
        set poly_end [rule_nm licon.poly_enclosure_end]
        set poly_space [rule_nm poly.space]
        set endcap [rule_nm poly.endcap]
        set m1_space [rule_nm met1.space]
        set m2_space [rule_nm met2.space]
        set ring_band [expr {[rule_nm ring.space] + [rule_nm ring.width]}]
        set well_gap [expr {[rule_nm nwell.ntap_enclosure] + [rule_nm nwell.ptap_space]}]
        set head [expr {[rule_nm licon.size] + 2 * $poly_side}]
        set wire [rule_nm met2.width]
        set half_wire [half_down $wire]
        set pad_long [half_down [expr {[rule_nm via1.size] + 2 * [rule_nm via1.met2_enclosure_end]}]]
        set pad_short [half_down [via_box via1]]
        set island [grid_up [expr {max([rule_nm via3.size] + 2 * [rule_nm via3.met3_enclosure_end], \
                                        sqrt([rule_nm met3.area] * 1000.0))}]]
        set cap_clearance [rule_nm capm.met3_space]
        set plate [rule_nm capm.met3_enclosure]
        set via2_pad [half_down [expr {[rule_nm via2.size] + 2 * [rule_nm via2.met3_enclosure]}]]
        set via2_clear [expr {[rule_nm capm.via2_space] + [half_down [via_box via2]]}]

        # NMOS GEOMETRY
        # Gate bars sit a poly space beyond the end caps so that they may pass over the starving gates.
        # The gate pad of each stage lies left of its drain column, clear of the drain wire.
        set n_width [nm $n_w]
        foreach key [dict keys $nmos] {
            if {[string match {[cg]*} $key]} {
                set n($key) [box_nm [lrange [dict get $nmos $key] 1 end]]
            }
        }
        set x_mid [center $n(c3)]
        set x_out [center $n(c7)]
        set gate_offset [expr {[half_down [via_box via2]] + $m2_space + $half_wire}]
        set bar_gap [expr {$endcap + $poly_space}]
        set n_top_pad [expr {$n_width + $bar_gap + $head / 2}]
        set n_bottom_pad [expr {-$bar_gap - $head / 2}]
        set vn_y [expr {$n_bottom_pad - $pad_long - $m2_space - $pad_short}]
        set n_content_bottom [expr {$vn_y - $half_cut - $poly_end}]
        set n_content_top [expr {$n_width + $bar_gap + $head}]

        # RING STACK
        set p_ring_top [expr {$n_content_top + $ring_band}]
        set n_ring_bottom [expr {$p_ring_top + $well_gap}]
        set bar_rise [expr {[rule_nm licon.poly_pdiff_space] + $half_cut}]
        set p_y [expr {$n_ring_bottom + $ring_band + $bar_rise + $half_cut + $poly_side}]
        set p_width [nm $pw_w]
        set p_content_top [expr {$p_y + $p_width + $bar_rise + $half_cut + $poly_end}]

        # PMOS GEOMETRY
        foreach key [dict keys $pmos] {
            if {[string match {[cg]*} $key]} {
                set p($key) [box_nm [lrange [dict get $pmos $key] 1 end]]
            }
        }
        set p_center [center $p(c2)]
        lassign [box_nm [dict get $pmos diff]] - - p_right -
        set p_dx(1) [expr {$x_mid - $p_center}]
        set p_dx(2) [expr {$x_out - $p_center}]
        if {$p_dx(2) - $p_dx(1) < $p_right + [rule_nm diff.space]} {
            error "tiles::delay_cell: the pfet switch strips of the two stages overlap"
        }

        # CAPACITORS
        set cap [dict get [ports ${name}_cap] capm]
        lassign [box_nm $cap] - - cap_x cap_y
        set stack_y [half_down $n_width]
        set cap_dy [expr {$stack_y - [half_down $cap_y]}]
        set cap_dx(1) [expr {$x_mid - [half_down $island] - $cap_clearance - $cap_x}]
        set cap_dx(2) [expr {$x_out + [half_down $island] + $cap_clearance}]

        new_cell $name

        # PLACEMENT
        place nmos ${name}_n 0 0
        place pmos1 ${name}_p [um $p_dx(1)] [um $p_y]
        place pmos2 ${name}_p [um $p_dx(2)] [um $p_y]
        place cap1 ${name}_cap [um $cap_dx(1)] [um $cap_dy]
        place cap2 ${name}_cap [um $cap_dx(2)] [um $cap_dy]

        # RINGS
        set content_left 0
        lassign [box_nm [dict get $nmos diff]] - - content_right -
        guard_ring ${name}_ring_p p [box_um [list $content_left $n_content_bottom $content_right $n_content_top]]
        guard_ring ${name}_ring_n n [box_um [list $content_left [expr {$p_y - $bar_rise - $half_cut - $poly_side}] \
                                                 $content_right $p_content_top]]
        set ring_p [place ring_p ${name}_ring_p 0 0]
        set ring_n [place ring_n ${name}_ring_n 0 0]
        lassign [box_nm [extent]] cell_x1 - cell_x2 -
        set vss_inner [ring_inner $ring_p bottom]
        set vdd_inner [ring_inner $ring_n top]
        set vdd_bottom_inner [ring_inner $ring_n bottom]

        # NMOS RAILS
        foreach key {c0 c1 c5 c9 c10} {
            lassign $n($key) x1 y1 x2 -
            paint_nm metal1 $x1 $vss_inner $x2 $y1
        }
        # Each dummy gate is tied to both vss columns beside it, and the metal between them runs down
        # to the ring, which leaves no small hole and no pad a metal space short of a column.
        foreach {key outer inner} {g0 c0 c1 g9 c10 c9} {
            set x [center $n($key)]
            paint_nm poly [expr {$x - $head / 2}] [expr {$vn_y - $half_cut - $poly_end}] [expr {$x + $head / 2}] 0
            lassign [gate_contact $x $vn_y v] - - - y2
            lassign [bound $n($outer) $n($inner)] s1 - s2 -
            paint_nm metal1 $s1 $vss_inner $s2 $y2
        }

        # STARVING GATES
        # Each starving gate is contacted at its far end, away from the switch gate bars.
        set vn_ends {}
        foreach {key far} {g1 left g4 right g5 left g8 right} {
            lassign $n($key) x1 - x2 -
            set reach [expr {$m1_space + [rule_nm met1.mcon_enclosure] + $pad_short - [rule_nm licon.gate_space]}]
            set x [expr {$far eq "left" ? $x1 + $reach : $x2 - $reach}]
            paint_nm poly [expr {$x - $head / 2}] [expr {$vn_y - $half_cut - $poly_end}] [expr {$x + $head / 2}] 0
            gate_contact $x $vn_y v
            via via1 $x $vn_y v h
            lappend vn_ends $x
        }
        set strap(vn) [list $cell_x1 [expr {$vn_y - $pad_short}] $cell_x2 [expr {$vn_y + $pad_short}]]
        paint_nm metal2 {*}$strap(vn)

        # SWITCH GATES
        # Both ends of every switch gate are contacted through a poly bar across the drain column.
        set track [expr {($p_ring_top + $n_ring_bottom) / 2}]
        foreach {stage a b drain} {1 g2 g3 c3 2 g6 g7 c7} {
            set x_line [center $n($drain)]
            set x_gate [expr {$x_line - $gate_offset}]
            set bar_left [expr {min($x_gate - $half_cut - $poly_end, [lindex $n($a) 0])}]
            set bar_right [lindex $n($b) 2]

            foreach {y dir} [list $n_top_pad 1 $n_bottom_pad -1] {
                set y1 [expr {$y - $head / 2}]
                set y2 [expr {$y + $head / 2}]
                paint_nm poly $bar_left $y1 $bar_right $y2
                foreach key [list $a $b] {
                    lassign $n($key) x1 - x2 -
                    if {$dir > 0} {
                        paint_nm poly $x1 $n_width $x2 $y1
                    } else {
                        paint_nm poly $x1 $y2 $x2 0
                    }
                }
                gate_contact $x_gate $y
                via via1 $x_gate $y h v
            }

            # pfet bars
            set dx $p_dx($stage)
            set p_bar_left [expr {$x_gate - $half_cut - $poly_end}]
            set p_bar_right [expr {[lindex $p(g2) 2] + $dx}]
            foreach {y dir} [list [expr {$p_y + $p_width + $bar_rise}] 1 [expr {$p_y - $bar_rise}] -1] {
                set y1 [expr {$y - $half_cut - $poly_side}]
                set y2 [expr {$y + $half_cut + $poly_side}]
                paint_nm poly $p_bar_left $y1 $p_bar_right $y2
                foreach key {g1 g2} {
                    lassign $p($key) x1 - x2 -
                    if {$dir > 0} {
                        paint_nm poly [expr {$x1 + $dx}] [expr {$p_y + $p_width}] [expr {$x2 + $dx}] $y1
                    } else {
                        paint_nm poly [expr {$x1 + $dx}] $y2 [expr {$x2 + $dx}] $p_y
                    }
                }
                gate_contact $x_gate $y
                via via1 $x_gate $y h v
            }
            set gate_top [expr {$p_y + $p_width + $bar_rise + $pad_long}]
            paint_nm metal2 [expr {$x_gate - $half_wire}] [expr {$n_bottom_pad - $pad_long}] \
                            [expr {$x_gate + $half_wire}] $gate_top
            set gate_x($stage) $x_gate

            # pfet rails and dummies
            foreach {dummy outer inner} {g0 c0 c1 g3 c4 c3} {
                lassign $p($outer) o1 - o2 -
                lassign $p($inner) i1 - i2 -
                paint_nm metal1 [expr {min($o1, $i1) + $dx}] $p_y [expr {max($o2, $i2) + $dx}] [expr {$p_y + $p_width}]
                paint_nm metal1 [expr {$o1 + $dx}] $vdd_bottom_inner [expr {$o2 + $dx}] $vdd_inner
                lassign $p($dummy) x1 - x2 -
                set x [expr {($x1 + $x2) / 2 + $dx}]
                set y [expr {$p_y + $p_width + $bar_rise}]
                paint_nm poly [expr {$x1 + $dx}] [expr {$p_y + $p_width}] [expr {$x2 + $dx}] [expr {$y + $half_cut + $poly_end}]
                lassign [gate_contact $x $y v] m1 y1 m2 y2
                paint_nm metal1 [expr {min($m1, $o1 + $dx)}] $y1 [expr {max($m2, $o2 + $dx)}] $y2
            }

            # drain wire from the nfet column through the pfet column to the capacitor
            set n_via [expr {$stack_y + $island}]
            strap_via $x_line $n_via $n($drain) v v
            set p_via [expr {$p_y + $pad_long + [rule_nm licon.diff_enclosure_end]}]
            lassign $p(c2) x1 y1 x2 y2
            strap_via $x_line $p_via [list [expr {$x1 + $dx}] [expr {$y1 + $p_y}] [expr {$x2 + $dx}] [expr {$y2 + $p_y}]] v v
            paint_nm metal2 [expr {$x_line - $half_wire}] [expr {$stack_y - $pad_long}] \
                            [expr {$x_line + $half_wire}] [expr {$p_via + $pad_long}]
            via via2 $x_line $stack_y v h
            via via3 $x_line $stack_y h h
            set half_island [half_down $island]
            paint_nm metal3 [expr {$x_line - $half_island}] [expr {$stack_y - $half_island}] \
                            [expr {$x_line + $half_island}] [expr {$stack_y + $half_island}]
            set top [box_nm [lrange [dict get [ports ${name}_cap] top] 1 end]]
            lassign [shift $top $cap_dx($stage) $cap_dy] t1 t2 t3 t4
            set reach [expr {[lindex [via_pad via3 metal4 $x_line $stack_y h] 2] - $x_line}]
            paint_nm metal4 [expr {min($t1, $x_line - $reach)}] [expr {$stack_y - $reach}] \
                            [expr {max($t3, $x_line + $reach)}] [expr {$stack_y + $reach}]
            set drain_x($stage) $x_line

            # bottom plate to the inner vss column
            set column [expr {$stage == 1 ? "c1" : "c9"}]
            set x_vss [center $n($column)]
            set y_vss [expr {$cap_dy - $via2_clear - $via2_pad}]
            via via1 $x_vss $y_vss v h
            via via2 $x_vss $y_vss h h
            set plate_box [shift [box_nm [lrange [dict get [ports ${name}_cap] bottom] 1 end]] $cap_dx($stage) $cap_dy]
            lassign $plate_box b1 b2 b3 b4
            paint_nm metal3 [expr {min($b1, $x_vss - $via2_pad)}] [expr {$y_vss - $via2_pad}] \
                            [expr {max($b3, $x_vss + $via2_pad)}] [expr {$b2 + $plate}]
        }

        # SIGNAL TRACK
        # in, the stage-1 drain to the stage-2 gate, and out share one met2 track between the rings.
        set t1 [expr {$track - $half_wire}]
        set t2 [expr {$track + $half_wire}]
        paint_nm metal2 $cell_x1 $t1 [expr {$gate_x(1) + $half_wire}] $t2
        paint_nm metal2 [expr {$drain_x(1) - $half_wire}] $t1 [expr {$gate_x(2) + $half_wire}] $t2
        paint_nm metal2 [expr {$drain_x(2) - $half_wire}] $t1 $cell_x2 $t2

        # PORTS
        set strap(in) [list $cell_x1 $t1 [expr {$cell_x1 + $wire}] $t2]
        set strap(out) [list [expr {$cell_x2 - $wire}] $t1 $cell_x2 $t2]
        set strap(vn) [list $cell_x1 [expr {$vn_y - $half_wire}] [expr {$cell_x1 + $wire}] [expr {$vn_y + $half_wire}]]
        set strap(vdd) [box_nm [lrange [dict get $ring_n top] 1 end]]
        set strap(vss) [box_nm [lrange [dict get $ring_p bottom] 1 end]]
        return [finish $name [list in metal2 $strap(in) out metal2 $strap(out) vn metal2 $strap(vn) \
                                   vdd metal1 $strap(vdd) vss metal1 $strap(vss)]]
    }
}
