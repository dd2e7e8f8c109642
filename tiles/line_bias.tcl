namespace eval tiles {
    variable line_bias_defaults {
        -in_w 0.42    -in_l 6
        -warm_w 18    -warm_l 1
        -mirror_w 27  -mirror_l 0.5  -mirror_ratio 3
        -out_w 2.8    -out_l 1
        -res_l 2.7
    }
}

proc tiles::check_line_bias {options} {
    foreach {key type} {in nfet_01v8_lvt warm nfet_01v8_lvt mirror pfet_01v8_lvt out nfet_01v8_lvt} {
        if {[catch {check_mos $type [dict get $options -${key}_l] [dict get $options -${key}_w] 2} problem]} {
            error "$key: $problem"
        }
    }
    set ratio [dict get $options -mirror_ratio]
    if {![regexp {^[1-9][0-9]*$} $ratio] || $ratio > 8} {
        error "mirror ratio must be a whole number from 1 to 8, got \"$ratio\""
    }
    check_resistor [dict get $options -res_l]
}

# vctrl sets the current of the input nfet and a pfet mirror multiplies it into the output diode,
# whose gate is vn. The diode is a narrow copy of the starving finger with a poly resistor under its
# source, so that vn climbs faster than the diode alone would as vctrl nears the supply. A second
# input, an nfet stacked on a diode, adds current that rises with temperature and narrows the spread
# of the control voltage at lock over corners.
proc tiles::line_bias {name args} {
    variable line_bias_defaults

    build $name {
        set options [parse_options tiles::line_bias $line_bias_defaults $args]
        check_line_bias $options
        foreach key {in_w in_l warm_w warm_l mirror_w mirror_l mirror_ratio out_w out_l res_l} {
            set $key [dict get $options -$key]
        }

        # DEVICES
        mos ${name}_in nfet_01v8_lvt $in_l $in_w 2
        mos ${name}_warm nfet_01v8_lvt $warm_l $warm_w 2
        mos ${name}_drop nfet_01v8_lvt $warm_l $warm_w 2
        mos ${name}_out nfet_01v8_lvt $out_l $out_w 2
        mos ${name}_ref pfet_01v8_lvt $mirror_l $mirror_w 2
        mos ${name}_copy pfet_01v8_lvt $mirror_l $mirror_w [expr {2 * $mirror_ratio}]
        poly_resistor ${name}_res $res_l

        # RULES IN NM
        set strip_gap [expr {[rule_nm diff.space] + 2 * [rule_nm nwell.pdiff_enclosure]}]
        set res_gap [rule_nm res.space]
        set ring_band [expr {[rule_nm ring.space] + [rule_nm ring.width]}]
        set well_gap [expr {[rule_nm nwell.ntap_enclosure] + [rule_nm nwell.ptap_space]}]
        set wire [rule_nm met2.width]
        set half_wire [half_down $wire]
        set stub [rule_nm strap.width]

        # ROWS
        # The inputs sit under the reference diode and the output diode under the copy, so that each
        # of the two wires between the rows runs straight up. The resistor stands right of the output.
        set in [oriented ${name}_in N 0 0]
        set x [expr {[lindex [dict get $in bbox] 2] + [rule_nm diff.space]}]
        set warm [oriented ${name}_warm N $x 0]
        set x [expr {[lindex [dict get $warm bbox] 2] + [rule_nm diff.space]}]
        set drop [oriented ${name}_drop N $x 0]
        set ref [oriented ${name}_ref N 0 0]
        set copy [oriented ${name}_copy N 0 0]
        set res [oriented ${name}_res N 0 0]
        set left_width [expr {max([lindex [dict get $drop bbox] 2], [lindex [dict get $ref bbox] 2])}]
        set right_x [expr {$left_width + $strip_gap}]
        set out [oriented ${name}_out N $right_x 0]
        set res_x [expr {[lindex [dict get $out bbox] 2] + $res_gap - [lindex [dict get $res bbox] 0]}]
        set res_y [expr {[lindex [dict get $out bbox] 1] - [lindex [dict get $res bbox] 1]}]
        set res [oriented ${name}_res N $res_x $res_y]
        # The ring keeps its usual space from the strips but the resistor's wider one.
        set res_room [expr {$res_gap - [rule_nm ring.space]}]
        lassign [dict get $res bbox] r1 r2 r3 r4
        set res_zone [list [expr {$r1 - $res_room}] [expr {$r2 - $res_room}] [expr {$r3 + $res_room}] [expr {$r4 + $res_room}]]
        lassign [bound [dict get $in bbox] [dict get $drop bbox] [dict get $out bbox] $res_zone] n_x1 n_y1 n_x2 n_y2
        set p_bottom [expr {$n_y2 + 2 * $ring_band + $well_gap}]
        set p_dy [expr {$p_bottom - min([lindex [dict get $ref bbox] 1], [lindex [dict get $copy bbox] 1])}]
        set ref [oriented ${name}_ref N 0 $p_dy]
        set copy [oriented ${name}_copy N $right_x $p_dy]
        set p_box [bound [dict get $ref bbox] [dict get $copy bbox]]
        set content_x1 [expr {min($n_x1, [lindex $p_box 0])}]
        set content_x2 [expr {max($n_x2, [lindex $p_box 2])}]
        guard_ring ${name}_ring_p p [box_um [list $content_x1 $n_y1 $content_x2 $n_y2]]
        guard_ring ${name}_ring_n n [box_um [list $content_x1 [lindex $p_box 1] $content_x2 [lindex $p_box 3]]]

        new_cell $name

        # PLACEMENT
        place in ${name}_in 0 0
        place warm ${name}_warm [um [lindex [dict get $warm bbox] 0]] 0
        place drop ${name}_drop [um [lindex [dict get $drop bbox] 0]] 0
        place out ${name}_out [um $right_x] 0
        place res ${name}_res [um $res_x] [um $res_y]
        place ref ${name}_ref 0 [um $p_dy]
        place copy ${name}_copy [um $right_x] [um $p_dy]
        set ring_p [place ring_p ${name}_ring_p 0 0]
        set ring_n [place ring_n ${name}_ring_n 0 0]
        lassign [box_nm [extent]] cell_x1 - cell_x2 -
        set p_top_inner [ring_inner $ring_p top]
        set p_bottom_inner [ring_inner $ring_p bottom]
        set n_top_inner [ring_inner $ring_n top]

        # SOURCES TO THE RINGS
        # Narrow stubs at both ends of each source strap keep wide metal away from the wires between rows.
        foreach {key rail} [list in $p_top_inner drop $p_top_inner ref $n_top_inner copy $n_top_inner] {
            lassign [dict get [set $key] s] x1 - x2 y2
            paint_nm metal1 $x1 $y2 [expr {$x1 + $stub}] $rail
            paint_nm metal1 [expr {$x2 - $stub}] $y2 $x2 $rail
        }

        # OUTPUT SOURCE THROUGH THE RESISTOR
        lassign [dict get $out s] x1 y1 x2 y2
        lassign [dict get $res b] r1 r2 r3 r4
        paint_nm metal1 [expr {$x2 - $stub}] $y1 $r3 $y2
        paint_nm metal1 $r1 [expr {min($y1, $r2)}] $r3 [expr {max($y2, $r4)}]
        lassign [dict get $res a] r1 r2 r3 -
        paint_nm metal1 $r1 $p_bottom_inner $r3 $r2

        # SECOND INPUT
        # Its drain and gate join the input's straps, and its source runs over to the stacked diode.
        foreach port {d g} {
            lassign [dict get $in $port] - y1 x1 y2
            lassign [dict get $warm $port] x2 - - -
            paint_nm metal1 $x1 $y1 $x2 $y2
        }
        set a [dict get $warm s]
        set b [dict get $drop d]
        set x [expr {[lindex $b 0] + [half_down [via_box via1]]}]
        set xa [expr {[lindex $a 2] - [half_down [via_box via1]]}]
        set ya [middle $a y]
        set yb [middle $b y]
        strap_via $xa $ya $a h h
        strap_via $x $yb $b h v
        paint_nm metal2 [expr {$xa - $half_wire}] [expr {$ya - $half_wire}] [expr {$x + $half_wire}] [expr {$ya + $half_wire}]
        paint_nm metal2 [expr {$x - $half_wire}] $yb [expr {$x + $half_wire}] [expr {$ya + $half_wire}]

        # DIODES
        foreach key {ref drop out} {
            lassign [dict get [set $key] g] - g2 - -
            lassign [dict get [set $key] d] - - - d4
            set x [middle [dict get [set $key] g] x]
            paint_nm metal1 [expr {$x - $half_wire}] $g2 [expr {$x + $half_wire}] $d4
        }

        # MIRROR GATES
        lassign [dict get $ref g] - y1 x1 y2
        lassign [dict get $copy g] x2 - - -
        paint_nm metal1 $x1 $y1 $x2 $y2

        # WIRES BETWEEN THE ROWS
        # g1 runs from the input drain to the reference gate, vn from the copy drain to the output diode.
        foreach {a b} [list [dict get $in d] [dict get $ref g] [dict get $copy d] [dict get $out d]] {
            set x [expr {max([lindex $a 0], [lindex $b 0]) + [half_down [via_box via1]]}]
            set ya [middle $a y]
            set yb [middle $b y]
            strap_via $x $ya $a h v
            strap_via $x $yb $b h v
            paint_nm metal2 [expr {$x - $half_wire}] [expr {min($ya, $yb)}] [expr {$x + $half_wire}] [expr {max($ya, $yb)}]
        }

        # PORTS
        set y_ctrl [middle [dict get $in g] y]
        set x [expr {[lindex [dict get $in g] 0] + [half_down [via_box via1]]}]
        strap_via $x $y_ctrl [dict get $in g] h h
        paint_nm metal2 $cell_x1 [expr {$y_ctrl - $half_wire}] [expr {$x + $half_wire}] [expr {$y_ctrl + $half_wire}]
        set y_vn [middle [dict get $out d] y]
        set x [expr {[lindex [dict get $out d] 2] - [half_down [via_box via1]]}]
        strap_via $x $y_vn [dict get $out d] h h
        paint_nm metal2 [expr {$x - $half_wire}] [expr {$y_vn - $half_wire}] $cell_x2 [expr {$y_vn + $half_wire}]
        set strap(vctrl) [list $cell_x1 [expr {$y_ctrl - $half_wire}] [expr {$cell_x1 + $wire}] [expr {$y_ctrl + $half_wire}]]
        set strap(vn) [list [expr {$cell_x2 - $wire}] [expr {$y_vn - $half_wire}] $cell_x2 [expr {$y_vn + $half_wire}]]
        set strap(vdd) [box_nm [lrange [dict get $ring_n top] 1 end]]
        set strap(vss) [box_nm [lrange [dict get $ring_p bottom] 1 end]]

        return [finish $name [list vctrl metal2 $strap(vctrl) vn metal2 $strap(vn) \
                                   vdd metal1 $strap(vdd) vss metal1 $strap(vss)]]
    }
}
