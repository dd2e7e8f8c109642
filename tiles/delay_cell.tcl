namespace eval tiles {
    variable delay_cell_defaults {
        -ps_l 1     -ps_w 5    -ps_nf 12
        -pw_l 0.35  -pw_w 2.5  -pw_nf 2
        -nw_l 0.15  -nw_w 3    -nw_nf 2
        -ns_l 1.7   -ns_w 3    -ns_nf 2
        -cap_w 1    -cap_l 1
    }
}

proc tiles::delay_cell {name args} {
    variable delay_cell_defaults
    variable current

    set options [parse_options tiles::delay_cell $delay_cell_defaults $args]
    check_delay_cell $options
    set caller $current

    # STRIPS AND CAPACITOR
    foreach {key type} {ps pfet_01v8_lvt pw pfet_01v8_lvt nw nfet_01v8_lvt ns nfet_01v8_lvt} {
        mos ${name}_$key $type [dict get $options -${key}_l] [dict get $options -${key}_w] [dict get $options -${key}_nf]
    }
    mim ${name}_cap [dict get $options -cap_w] [dict get $options -cap_l] -contact right

    # RULES IN NM
    set strip_gap [rule_nm diff.space]
    set ring_space [rule_nm ring.space]
    set band [expr {$ring_space + [rule_nm ring.width]}]
    set well_gap [expr {[rule_nm nwell.ntap_enclosure] + [rule_nm nwell.ptap_space]}]
    set m2_space [rule_nm met2.space]
    set wire [via_box via1]
    set half_wire [half_down $wire]
    set pad_reach [half_down [expr {[rule_nm via1.size] + 2 * [rule_nm via1.met2_enclosure_end]}]]
    set stack_half [half_down [expr {[rule_nm via2.size] + 2 * [rule_nm via2.met2_enclosure]}]]
    set island [grid_up [expr {max([rule_nm via3.size] + 2 * [rule_nm via3.met3_enclosure_end], \
                                    sqrt([rule_nm met3.area] * 1000.0))}]]
    set cap_clearance [expr {[rule_nm capm.plate_space] + [rule_nm capm.met3_enclosure]}]
    set via2_clearance [expr {[rule_nm capm.via2_space] - [rule_nm via2.met2_enclosure]}]

    # PMOS ROW
    # x = 0 is the drain wire of the stage's switches. The starving pfet stands on its side with the
    # switch pfet under it, so that its drain strap runs straight down onto the switch's source strap.
    set pw [oriented ${name}_pw N 0 0]
    set pw_dx [expr {-[middle [dict get $pw d] x]}]
    set pw [oriented ${name}_pw N $pw_dx 0]
    set ps [oriented ${name}_ps W 0 0]
    set ps_dx [expr {[lindex [dict get $pw s] 2] - [lindex [dict get $ps d] 2]}]
    set ps [oriented ${name}_ps W $ps_dx 0]
    if {[lindex [dict get $ps d] 0] < [lindex [dict get $pw s] 0]} {
        error "tiles::delay_cell: the source strap of the switch pfet is narrower than the drain strap of the starving pfet"
    }
    set pw_dy [expr {[lindex [dict get $ps bbox] 1] - $strip_gap - [lindex [dict get $pw bbox] 3]}]
    set pw [oriented ${name}_pw N $pw_dx $pw_dy]
    lassign [bound [dict get $ps bbox] [dict get $pw bbox]] - pmos_y1 - pmos_y2

    # NMOS ROW
    # The starving nfet stands on its side left of the switch, its drain level with the switch's source strap.
    set nmos_y2 [expr {$pmos_y1 - 2 * $band - $well_gap}]
    set nw [oriented ${name}_nw FS 0 0]
    set nw_dx [expr {-[middle [dict get $nw d] x]}]
    set n_dy [expr {$nmos_y2 - [lindex [dict get $nw bbox] 3]}]
    set nw [oriented ${name}_nw FS $nw_dx $n_dy]
    set ns [oriented ${name}_ns W 0 0]
    set ns_dx [expr {[lindex [dict get $nw bbox] 0] - $strip_gap - [lindex [dict get $ns bbox] 2]}]
    set ns_dy [expr {[middle [dict get $nw s] y] - [middle [dict get $ns d] y]}]
    set ns [oriented ${name}_ns W $ns_dx $ns_dy]
    if {[lindex [dict get $ns bbox] 3] > $nmos_y2} {
        error "tiles::delay_cell: the starving nfet strip reaches above the switch nfet"
    }
    lassign [bound [dict get $nw bbox] [dict get $ns bbox]] - nmos_y1
    set na_y [middle [dict get $nw s] y]

    # SIGNAL WIRES
    # The gate wire runs left of the drain wire, so that one track carries in, mid and out without
    # crossings. It keeps three met2 spaces from the drain stack instead of one, which takes about
    # 0.1 fF of gate-to-drain coupling off each stage.
    set track [expr {$pmos_y1 - [half_down $ring_space]}]
    set gate_x [expr {-($stack_half + 3 * $m2_space + $half_wire)}]
    set vp_y [expr {[lindex [dict get $ps g] 3] - $pad_reach}]
    set vn_y [expr {[lindex [dict get $ns g] 1] + $pad_reach}]
    if {$vn_y + $half_wire + $m2_space > $na_y - $half_wire} {
        error "tiles::delay_cell: the vn strap would cross the jumper from the starving nfet to the switch"
    }

    # CAPACITOR
    # Unrelated metal3 must stay a plate space plus the plate enclosure from the MIM.
    set ring_p_y [expr {$nmos_y2 + $ring_space + [half_down [rule_nm ring.width]]}]
    set cap [oriented ${name}_cap N 0 0]
    lassign [dict get $cap capm] - - cap_x2 cap_y2
    set cap_dx [expr {-[half_down $island] - $cap_clearance - $cap_x2}]
    set cap_floor [expr {$ring_p_y + [half_down [via_box via2]] + $via2_clearance}]
    set cap_dy [expr {max($track - [half_down $cap_y2], $cap_floor)}]
    set cap [oriented ${name}_cap N $cap_dx $cap_dy]
    set stack_x [middle [dict get $cap capm] x]

    # PITCH
    set pitch [expr {max([lindex [dict get $nw bbox] 2] - [lindex [dict get $ns bbox] 0], \
                         [lindex [dict get $pw bbox] 2] - [lindex [dict get $ps bbox] 0]) + $strip_gap}]
    set pitch [expr {max($pitch, [half_down $island] - [lindex [dict get $cap capm] 0] + $cap_clearance)}]
    set stages 2
    set last [expr {($stages - 1) * $pitch}]

    # RINGS
    set content [bound {*}[lmap key {ps pw nw ns cap} {dict get [set $key] bbox}]]
    lassign $content content_x1 - content_x2 -
    set content_x2 [expr {$content_x2 + $last}]
    guard_ring ${name}_ring_n n [box_um [list $content_x1 $pmos_y1 $content_x2 $pmos_y2]]
    guard_ring ${name}_ring_p p [box_um [list $content_x1 $nmos_y1 $content_x2 $nmos_y2]]

    new_cell $name

    # PLACEMENT
    for {set stage 0} {$stage < $stages} {incr stage} {
        set dx [expr {$stage * $pitch}]
        set number [expr {$stage + 1}]
        place ps$number ${name}_ps [um [expr {$ps_dx + $dx}]] 0 W
        place pw$number ${name}_pw [um [expr {$pw_dx + $dx}]] [um $pw_dy] N
        place nw$number ${name}_nw [um [expr {$nw_dx + $dx}]] [um $n_dy] FS
        place ns$number ${name}_ns [um [expr {$ns_dx + $dx}]] [um $ns_dy] W
        place cap$number ${name}_cap [um [expr {$cap_dx + $dx}]] [um $cap_dy] N
    }
    set ring_n [place ring_n ${name}_ring_n 0 0]
    set ring_p [place ring_p ${name}_ring_p 0 0]
    lassign [box_nm [extent]] cell_x1 - cell_x2 -
    set ring_top [box_nm [lrange [dict get $ring_n top] 1 end]]
    set ring_bottom [box_nm [lrange [dict get $ring_p bottom] 1 end]]

    # STAGES
    for {set stage 0} {$stage < $stages} {incr stage} {
        set dx [expr {$stage * $pitch}]
        foreach key {ps pw nw ns cap} {
            set here($key) [dict map {port box} [set $key] {shift $box $dx 0}]
        }

        # Starving pfet source to the n+ ring
        lassign [dict get $here(ps) s] x1 - x2 y2
        paint_nm metal1 $x1 $y2 $x2 [lindex $ring_top 1]

        # Starving nfet source to the p+ ring
        lassign [dict get $here(ns) s] x1 y1 x2 -
        paint_nm metal1 $x1 [lindex $ring_bottom 3] $x2 $y1

        # pa: drain strap down onto the switch source
        lassign [dict get $here(ps) d] x1 y1 x2 -
        paint_nm metal1 $x1 [lindex [dict get $here(pw) s] 1] $x2 $y1

        # na: drain over the gate strap to the switch source
        set from [middle [dict get $here(ns) d] x]
        set to [expr {[lindex [dict get $here(nw) s] 0] + $pad_reach}]
        strap_via $from $na_y [dict get $here(ns) d] v h
        via via1 $to $na_y h h
        paint_nm metal2 [expr {$from - $pad_reach}] [expr {$na_y - $half_wire}] \
                        [expr {$to + $pad_reach}] [expr {$na_y + $half_wire}]

        # Switch drains and gates
        set drain_x $dx
        set gate [expr {$gate_x + $dx}]
        foreach key {pw nw} {
            strap_via $drain_x [middle [dict get $here($key) d] y] [dict get $here($key) d] h v
            strap_via $gate [middle [dict get $here($key) g] y] [dict get $here($key) g] h v
        }
        set pw_d [middle [dict get $here(pw) d] y]
        set nw_d [middle [dict get $here(nw) d] y]
        set pw_g [middle [dict get $here(pw) g] y]
        set nw_g [middle [dict get $here(nw) g] y]
        paint_nm metal2 [expr {$drain_x - $half_wire}] [expr {$nw_d - $pad_reach}] \
                        [expr {$drain_x + $half_wire}] [expr {$pw_d + $pad_reach}]
        paint_nm metal2 [expr {$gate - $half_wire}] [expr {$nw_g - $pad_reach}] \
                        [expr {$gate + $half_wire}] [expr {$pw_g + $pad_reach}]

        # Track from the previous drain or the left edge
        set start [expr {$stage == 0 ? $cell_x1 : $drain_x - $pitch - $half_wire}]
        paint_nm metal2 $start [expr {$track - $half_wire}] [expr {$gate + $half_wire}] [expr {$track + $half_wire}]

        # Drain to the top plate
        via via2 $drain_x $track v h
        via via3 $drain_x $track h h
        set half_island [half_down $island]
        paint_nm metal3 [expr {$drain_x - $half_island}] [expr {$track - $half_island}] \
                        [expr {$drain_x + $half_island}] [expr {$track + $half_island}]
        set reach [expr {[lindex [via_pad via3 metal4 $drain_x $track h] 3] - $track}]
        lassign [dict get $here(cap) top] x1 y1 x2 y2
        paint_nm metal4 $x1 [expr {min($y1, $track - $reach)}] $x2 [expr {max($y2, $track + $reach)}]
        paint_nm metal4 $x1 [expr {$track - $reach}] [expr {$drain_x + $reach}] [expr {$track + $reach}]

        # Bottom plate down to the p+ ring
        set x [expr {$stack_x + $dx}]
        via via1 $x $ring_p_y h h
        set pads [via via2 $x $ring_p_y h h]
        lassign [dict get $pads metal3] x1 y1 x2 -
        paint_nm metal3 $x1 $y1 $x2 [lindex [dict get $here(cap) bottom] 1]

        # vp and vn taps
        via via1 [middle [dict get $here(ps) g] x] $vp_y v h
        via via1 [middle [dict get $here(ns) g] x] $vn_y v h
    }

    # out to the right edge
    paint_nm metal2 [expr {$last - $half_wire}] [expr {$track - $half_wire}] $cell_x2 [expr {$track + $half_wire}]

    # STRAPS THROUGH THE CELL
    set strap(vp) [list $cell_x1 [expr {$vp_y - $half_wire}] $cell_x2 [expr {$vp_y + $half_wire}]]
    set strap(vn) [list $cell_x1 [expr {$vn_y - $half_wire}] $cell_x2 [expr {$vn_y + $half_wire}]]
    set strap(vdd) [list $cell_x1 [lindex $ring_top 1] $cell_x2 [lindex $ring_top 3]]
    set strap(vss) [list $cell_x1 [lindex $ring_bottom 1] $cell_x2 [lindex $ring_bottom 3]]
    set strap(in) [list $cell_x1 [expr {$track - $half_wire}] [expr {$cell_x1 + $wire}] [expr {$track + $half_wire}]]
    set strap(out) [list [expr {$cell_x2 - $wire}] [expr {$track - $half_wire}] $cell_x2 [expr {$track + $half_wire}]]

    # PORTS
    set result [dict create]
    foreach {net layer} {in metal2 out metal2 vn metal2 vp metal2 vdd metal1 vss metal1} {
        set port [port_um $layer $strap($net)]
        label $port $net
        dict set result $net $port
    }
    dict set result bbox [extent]
    ports $name $result
    resume_cell $caller
    return $result
}
