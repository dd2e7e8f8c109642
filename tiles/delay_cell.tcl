namespace eval tiles {
    variable delay_cell_defaults {
        -pw1_w 2.5  -pw2_w 2.5  -pw_l 0.35
        -nw1_w 2.4  -nw2_w 2.4  -nw_l 0.15
        -ns_w 8     -ns1_l 0.9  -ns2_l 0.9
        -cap_w 2.2  -cap_l 2.2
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
    return [middle $box x]
}

# The boxes of a strip's columns and gates (c0, g0, ...) in nm, shifted by dx dy.
proc tiles::strip_boxes {record dx dy} {
    set result [dict create]
    dict for {key value} $record {
        if {[string match {[cg][0-9]*} $key]} {
            dict set result $key [shift [box_nm [lrange $value 1 end]] $dx $dy]
        }
    }
    return $result
}

# Two current-starved inverters in series, starved on the NMOS side only. Each stage stacks a starving
# finger and a switch on one strip with no contact between them, twice, around its drain, and both
# stages share the strip with a dummy at each end. The switches are narrower than the starving fingers
# and lie along the strip's top edge, so that they load the driving node lightly while the starving
# devices keep their area.
proc tiles::delay_cell {name args} {
    variable delay_cell_defaults

    build $name {
        set options [parse_options tiles::delay_cell $delay_cell_defaults $args]
        check_delay_cell $options
        dict for {key value} $options {
            set [string range $key 1 end] $value
        }

        # STRIPS
        set nmos [strip ${name}_n nfet_01v8_lvt $ns_w [list \
            vss [list vss $ns1_l] vss [list vn $ns1_l] - [list in $nw_l $nw1_w] mid [list in $nw_l $nw1_w] - [list vn $ns1_l] \
            vss [list vn $ns2_l] - [list mid $nw_l $nw2_w] out [list mid $nw_l $nw2_w] - [list vn $ns2_l] vss [list vss $ns2_l] vss]]
        set pull(1) [strip ${name}_p1 pfet_01v8_lvt $pw1_w [list \
            vdd [list vdd $pw_l] vdd [list in $pw_l] mid [list in $pw_l] vdd [list vdd $pw_l] vdd]]
        set pull(2) [strip ${name}_p2 pfet_01v8_lvt $pw2_w [list \
            vdd [list vdd $pw_l] vdd [list in $pw_l] mid [list in $pw_l] vdd [list vdd $pw_l] vdd]]
        set load [expr {$cap_w != 0}]
        if {$load} {
            mim ${name}_cap $cap_w $cap_l
        }

        # RULES IN NM
        set half_cut [half_down [rule_nm licon.size]]
        set poly_side [rule_nm licon.poly_enclosure]
        set poly_end [rule_nm licon.poly_enclosure_end]
        set endcap [rule_nm poly.endcap]
        set poly_space [rule_nm poly.space]
        set m2_space [rule_nm met2.space]
        set ring_band [expr {[rule_nm ring.space] + [rule_nm ring.width]}]
        set well_gap [expr {[rule_nm nwell.ntap_enclosure] + [rule_nm nwell.ptap_space]}]
        set head [expr {[rule_nm licon.size] + 2 * $poly_side}]
        set wire [rule_nm met2.width]
        set half_wire [half_down $wire]
        set pad_long [half_down [expr {[rule_nm via1.size] + 2 * [rule_nm via1.met2_enclosure_end]}]]
        set bar_gap [expr {$endcap + $poly_space}]
        set bar_rise [expr {[rule_nm licon.poly_pdiff_space] + $half_cut}]
        set gate_offset [expr {[half_down [via_box via2]] + $m2_space + $half_wire}]
        set island [grid_up [expr {max([rule_nm via3.size] + 2 * [rule_nm via3.met3_enclosure_end], \
                                        sqrt([rule_nm met3.area] * 1000.0))}]]
        set half_island [half_down $island]
        set plate [rule_nm capm.met3_enclosure]
        set via2_pad [half_down [expr {[rule_nm via2.size] + 2 * [rule_nm via2.met3_enclosure]}]]
        set via2_clear [expr {[rule_nm capm.via2_space] + [half_down [via_box via2]]}]

        # NFET GEOMETRY
        # The switch gate bars sit a poly space beyond the end caps so that they may pass over the
        # starving gates, and each gate pad lies left of its stage's drain column.
        set n [strip_boxes $nmos 0 0]
        set n_width [nm $ns_w]
        lassign [box_nm [dict get $nmos diff]] - - n_right -
        set vn_y [expr {-[rule_nm licon.poly_ndiff_space] - $half_cut}]
        set n_bottom [expr {$vn_y - $half_cut - $poly_end}]
        set n_pad [expr {$n_width + $bar_gap + $head / 2}]
        set n_top [expr {$n_width + $bar_gap + $head}]
        foreach stage {1 2} column {c3 c7} {
            set x_line($stage) [center [dict get $n $column]]
            set x_gate($stage) [expr {$x_line($stage) - $gate_offset}]
        }

        # LOAD ON MID
        # The capacitor stands right of the stage-1 drain line, a capm.11 space from the met3 island that
        # joins it, over the starving gates, and its bottom plate drops to the vss column between stages.
        if {$load} {
            lassign [box_nm [dict get [ports ${name}_cap] capm]] - - cap_x cap_y
            set cap_y_mid [expr {[middle [dict get $n c3] y] - $island}]
            set cap_dy [expr {$cap_y_mid - [half_down $cap_y]}]
            set cap_dx [expr {$x_line(1) + $half_island + [rule_nm capm.met3_space]}]
        }

        # RING STACK
        set p_ring_top [expr {$n_top + $ring_band}]
        set n_ring_bottom [expr {$p_ring_top + $well_gap}]
        set track [expr {($p_ring_top + $n_ring_bottom) / 2}]
        set p_y [expr {$n_ring_bottom + $ring_band + $bar_rise + $half_cut + $poly_side}]
        set p_top [expr {$p_y + max([nm $pw1_w], [nm $pw2_w])}]
        set p_content_top [expr {$p_top + $bar_rise + $half_cut + $poly_end}]

        # PFET STRIPS
        foreach stage {1 2} {
            set local [strip_boxes $pull($stage) 0 0]
            set p_dx($stage) [expr {$x_line($stage) - [center [dict get $local c2]]}]
            set p($stage) [strip_boxes $pull($stage) $p_dx($stage) $p_y]
            set p_height($stage) [nm [set pw${stage}_w]]
            lassign [box_nm [dict get $pull($stage) diff]] - - p_right($stage) -
        }
        if {$p_dx(2) - $p_dx(1) < $p_right(1) + [rule_nm diff.space]} {
            error "tiles::delay_cell: the pfet switch strips of the two stages overlap"
        }

        new_cell $name

        # PLACEMENT
        place nmos ${name}_n 0 0
        if {$load} {
            place cap ${name}_cap [um $cap_dx] [um $cap_dy]
        }
        foreach stage {1 2} {
            place pull$stage ${name}_p$stage [um $p_dx($stage)] [um $p_y]
        }

        # RINGS
        set margin [strip_end_margin]
        set p_left [expr {[lindex [dict get $p(1) c0] 0] - $margin}]
        set p_right_edge [expr {[lindex [dict get $p(2) c4] 2] + $margin}]
        guard_ring ${name}_ring_p p [box_um [list 0 $n_bottom $n_right $n_top]]
        guard_ring ${name}_ring_n n [box_um [list [expr {min(0, $p_left)}] [expr {$p_y - $bar_rise - $half_cut - $poly_side}] \
                                                 [expr {max($n_right, $p_right_edge)}] $p_content_top]]
        set ring_p [place ring_p ${name}_ring_p 0 0]
        set ring_n [place ring_n ${name}_ring_n 0 0]
        lassign [box_nm [extent]] cell_x1 - cell_x2 -
        set vss_inner [ring_inner $ring_p bottom]
        set vdd_inner [ring_inner $ring_n top]
        set vdd_bottom_inner [ring_inner $ring_n bottom]

        # NFET RAILS
        foreach key {c0 c1 c5 c9 c10} {
            lassign [dict get $n $key] x1 y1 x2 -
            paint_nm metal1 $x1 $vss_inner $x2 $y1
        }
        # Each dummy gate is tied to both vss columns beside it, and the metal between them runs down
        # to the ring, which leaves no small hole and no pad a metal space short of a column.
        foreach {key outer inner} {g0 c0 c1 g9 c10 c9} {
            set x [center [dict get $n $key]]
            paint_nm poly [expr {$x - $head / 2}] $n_bottom [expr {$x + $head / 2}] 0
            lassign [gate_contact $x $vn_y v] - - - y2
            lassign [bound [dict get $n $outer] [dict get $n $inner]] x1 - x2 -
            paint_nm metal1 $x1 $vss_inner $x2 $y2
        }

        # STARVING GATES
        foreach key {g1 g4 g5 g8} {
            set x [center [dict get $n $key]]
            paint_nm poly [expr {$x - $head / 2}] $n_bottom [expr {$x + $head / 2}] 0
            gate_contact $x $vn_y v
            via via1 $x $vn_y v h
        }
        set strap(vn) [list $cell_x1 [expr {$vn_y - $half_wire}] $cell_x2 [expr {$vn_y + $half_wire}]]
        paint_nm metal2 {*}$strap(vn)

        foreach stage {1 2} a {g2 g6} b {g3 g7} drain {c3 c7} {
            # switch gate bar
            set x_pad $x_gate($stage)
            set bar_left [expr {min($x_pad - $half_cut - $poly_end, [lindex [dict get $n $a] 0])}]
            set bar_right [lindex [dict get $n $b] 2]
            paint_nm poly $bar_left [expr {$n_pad - $head / 2}] $bar_right [expr {$n_pad + $head / 2}]
            foreach key [list $a $b] {
                lassign [dict get $n $key] x1 - x2 -
                paint_nm poly $x1 $n_width $x2 [expr {$n_pad - $head / 2}]
            }
            gate_contact $x_pad $n_pad
            via via1 $x_pad $n_pad h v

            # pfet gate bar
            set y_bar [expr {$p_y - $bar_rise}]
            set p_bar_left [expr {$x_pad - $half_cut - $poly_end}]
            set p_bar_right [lindex [dict get $p($stage) g2] 2]
            paint_nm poly $p_bar_left [expr {$y_bar - $half_cut - $poly_side}] $p_bar_right [expr {$y_bar + $half_cut + $poly_side}]
            foreach key {g1 g2} {
                lassign [dict get $p($stage) $key] x1 - x2 -
                paint_nm poly $x1 [expr {$y_bar + $half_cut + $poly_side}] $x2 $p_y
            }
            gate_contact $x_pad $y_bar
            via via1 $x_pad $y_bar h v
            paint_nm metal2 [expr {$x_pad - $half_wire}] [expr {$n_pad - $pad_long}] \
                            [expr {$x_pad + $half_wire}] [expr {$y_bar + $pad_long}]

            # pfet rails and dummies
            set top [expr {$p_y + $p_height($stage)}]
            foreach {dummy outer inner} {g0 c0 c1 g3 c4 c3} {
                lassign [dict get $p($stage) $outer] o1 - o2 -
                lassign [dict get $p($stage) $inner] i1 - i2 -
                paint_nm metal1 [expr {min($o1, $i1)}] $p_y [expr {max($o2, $i2)}] $top
                paint_nm metal1 $o1 $vdd_bottom_inner $o2 $vdd_inner
                lassign [dict get $p($stage) $dummy] x1 - x2 -
                set x [expr {($x1 + $x2) / 2}]
                set y [expr {$top + $bar_rise}]
                paint_nm poly $x1 $top $x2 [expr {$y + $half_cut + $poly_end}]
                lassign [gate_contact $x $y v] m1 y1 m2 y2
                paint_nm metal1 [expr {min($m1, $o1)}] $y1 [expr {max($m2, $o2)}] $y2
            }

            # drain line from the switch drain to the pfet drain
            set x $x_line($stage)
            set n_via [middle [dict get $n $drain] y]
            strap_via $x $n_via [dict get $n $drain] v v
            set p_via [expr {$p_y + $pad_long + [rule_nm licon.diff_enclosure_end]}]
            strap_via $x $p_via [dict get $p($stage) c2] v v
            set line_bottom [expr {$n_via - $pad_long}]
            if {$load && $stage == 1} {
                set line_bottom [expr {$cap_y_mid - $pad_long}]
            }
            paint_nm metal2 [expr {$x - $half_wire}] $line_bottom \
                            [expr {$x + $half_wire}] [expr {$p_via + $pad_long}]
        }

        # CAPACITOR WIRING
        if {$load} {
            set x $x_line(1)
            via via2 $x $cap_y_mid v h
            via via3 $x $cap_y_mid h h
            paint_nm metal3 [expr {$x - $half_island}] [expr {$cap_y_mid - $half_island}] \
                            [expr {$x + $half_island}] [expr {$cap_y_mid + $half_island}]
            lassign [shift [box_nm [lrange [dict get [ports ${name}_cap] top] 1 end]] $cap_dx $cap_dy] t1 t2 t3 t4
            set reach [expr {[lindex [via_pad via3 metal4 $x $cap_y_mid h] 2] - $x}]
            paint_nm metal4 [expr {min($t1, $x - $reach)}] [expr {$cap_y_mid - $reach}] \
                            [expr {max($t3, $x + $reach)}] [expr {$cap_y_mid + $reach}]

            set x_vss [center [dict get $n c5]]
            set y_vss [expr {$cap_dy - $via2_clear - $via2_pad}]
            via via1 $x_vss $y_vss v h
            via via2 $x_vss $y_vss h h
            lassign [shift [box_nm [lrange [dict get [ports ${name}_cap] bottom] 1 end]] $cap_dx $cap_dy] b1 b2 b3 b4
            paint_nm metal3 [expr {min($b1, $x_vss - $via2_pad)}] [expr {$y_vss - $via2_pad}] \
                            [expr {max($b3, $x_vss + $via2_pad)}] [expr {$b2 + $plate}]
        }

        # SIGNAL TRACK
        # in, the stage-1 drain to the stage-2 gate, and out share one met2 track between the rings.
        set t1 [expr {$track - $half_wire}]
        set t2 [expr {$track + $half_wire}]
        paint_nm metal2 $cell_x1 $t1 [expr {$x_gate(1) + $half_wire}] $t2
        paint_nm metal2 [expr {$x_line(1) - $half_wire}] $t1 [expr {$x_gate(2) + $half_wire}] $t2
        paint_nm metal2 [expr {$x_line(2) - $half_wire}] $t1 $cell_x2 $t2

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
