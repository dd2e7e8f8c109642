namespace eval tiles {
    variable inverter_pair_defaults {
        -wn 0.42  -ln 0.15
        -wp 1.05  -lp 0.35
        -nf 4
    }
}

proc tiles::check_inverter_pair {options} {
    set nf [dict get $options -nf]
    foreach {key type w l} {n nfet_01v8_lvt -wn -ln p pfet_01v8_lvt -wp -lp} {
        if {[catch {check_mos $type [dict get $options $l] [dict get $options $w] $nf} problem]} {
            error "$key: $problem"
        }
    }
    if {$nf % 4} {
        error "nf must be a multiple of 4, so that the units of two fingers run A B B A, got $nf"
    }
}

# Every island holds two fingers S D S, so that each source contact carries one finger's current. The
# units run A B B A, repeated, between a dummy island at each end, all at one pitch. A dummy's gates are
# tied to its outer rail and its drain belongs to the output of the inverter that does not sit beside it,
# so that an end unit sees an output on both sides as an inner unit does. A gate is contacted under its
# drain and taken down on metal2, and a drain is taken up on metal2 from a via above its island. Source
# rails run down past the gate bars to the ring, which the caller places ring.space below the content,
# and the rails on either side of each gap between islands are joined. The rails are named vss for both
# sides; on the pfet side they are vdd.
proc tiles::inverter_side {name type w l count} {
    build $name {
        set island [strip ${name}_island $type $w [list vss [list g $l] out [list g $l] vss]]

        # RULES IN NM
        set cut [rule_nm licon.size]
        set half_cut [half_down $cut]
        set poly_side [rule_nm licon.poly_enclosure]
        set m1_space [rule_nm met1.space]
        set endcap [rule_nm poly.endcap]
        set pad_long [half_down [expr {[rule_nm via1.size] + 2 * [rule_nm via1.met1_enclosure_end]}]]

        foreach key [dict keys $island] {
            if {[string match {[cg]*} $key]} {
                set part($key) [box_nm [lrange [dict get $island $key] 1 end]]
            }
        }
        lassign [box_nm [dict get $island diff]] - - width -
        set pitch [expr {$width + [rule_nm diff.space]}]

        # HEIGHTS
        # The gate contact clears the drain stripe above it on li and on the via1 pad. The drain via
        # sits a metal space above the tops of the source stripes.
        set stripe_bottom [lindex $part(c1) 1]
        set stripe_top [lindex $part(c1) 3]
        set gate_y [gate_row $type $stripe_bottom]
        set bar_low [expr {$gate_y - $half_cut - $poly_side}]
        set bar_high [expr {$gate_y + $half_cut + $poly_side}]
        if {$bar_high > -$endcap} {
            error "tiles::inverter_side: gate bar reaches the end cap"
        }
        set drain_y [expr {$stripe_top + $m1_space + $pad_long}]
        set content_bottom [expr {$gate_y - $pad_long}]
        set content_top [expr {$drain_y + $pad_long}]
        set rail_bottom [expr {$content_bottom - [rule_nm ring.space]}]

        new_cell $name
        set result [dict create]
        set last [expr {$count + 1}]
        for {set i 0} {$i <= $last} {incr i} {
            set x [expr {$i * $pitch}]
            place island$i ${name}_island [um $x] 0
            foreach key [dict keys [array get part]] {
                set box($i,$key) [shift $part($key) $x 0]
            }

            # rails
            foreach column {c0 c2} {
                lassign $box($i,$column) x1 - x2 -
                paint_nm metal1 $x1 $rail_bottom $x2 $stripe_bottom
            }

            # gate bar, contacted under the drain
            lassign $box($i,g0) bar_left
            lassign $box($i,g1) - - bar_right
            paint_nm poly $bar_left $bar_low $bar_right $bar_high
            foreach key {g0 g1} {
                lassign $box($i,$key) x1 - x2 -
                paint_nm poly $x1 $bar_high $x2 -$endcap
            }
            set center_x [center $box($i,c1)]
            lassign [gate_contact $center_x $gate_y h] m1 y1 m2 y2
            if {$i == 0} {
                paint_nm metal1 [lindex $box($i,c0) 0] $y1 $m2 $y2
            } elseif {$i == $last} {
                paint_nm metal1 $m1 $y1 [lindex $box($i,c2) 2] $y2
            } else {
                set pads [via via1 $center_x $gate_y v v]
                dict set result g[expr {$i - 1}] [port_um metal2 [dict get $pads metal2]]
            }

            # drain
            lassign $box($i,c1) x1 - x2 -
            paint_nm metal1 $x1 $stripe_top $x2 $drain_y
            set pads [via via1 $center_x $drain_y v v]
            dict set result d$i [port_um metal2 [dict get $pads metal2]]
        }

        # GAPS
        # The rails on either side of a gap are joined down to the ring, which leaves no narrow slot,
        # and a via on the join carries a metal2 shield that the caller runs beside the wires, so that
        # a unit sees the same rail on both sides.
        for {set k 0} {$k <= $count} {incr k} {
            set x1 [lindex $box($k,c2) 2]
            set x2 [lindex $box([expr {$k + 1}],c0) 0]
            paint_nm metal1 $x1 $rail_bottom $x2 $stripe_bottom
            set x [expr {$x1 + [half_down [expr {$x2 - $x1}]]}]
            set pads [via via1 $x $gate_y v v]
            dict set result s$k [port_um metal2 [dict get $pads metal2]]
        }

        lassign [box_nm [extent]] x1 - x2 -
        dict set result inside [box_um [list $x1 $content_bottom $x2 $content_top]]
        dict set result bbox [extent]
        ports $name $result
        return $result
    }
}

# Two equal inverters A and B, interleaved D A B B A D on the nfet strip and on the pfet strip, each strip
# in its own ring. Gates leave each strip on metal2 towards the other strip and drains away from it, so
# no input wire runs beside an output wire. Each group of wires ends on two metal3 bars, one per net,
# spanning the same length, and a metal4 link joins the nfet bar of each net to its pfet bar. The bars
# nearer a strip belong to A on the nfet side and to B on the pfet side, so every link is as long as
# its partner and crosses the same bars. The ports are the links.
proc tiles::inverter_pair {name args} {
    variable inverter_pair_defaults

    build $name {
        set options [parse_options tiles::inverter_pair $inverter_pair_defaults $args]
        check_inverter_pair $options
        foreach key {wn ln wp lp nf} {
            set $key [dict get $options -$key]
        }
        set repeats [expr {$nf / 4}]
        set units {}
        for {set i 0} {$i < $repeats} {incr i} {
            lappend units inA inB inB inA
        }

        inverter_side ${name}_n nfet_01v8_lvt $wn $ln [llength $units]
        inverter_side ${name}_p pfet_01v8_lvt $wp $lp [llength $units]

        # RULES IN NM
        set cut2 [rule_nm via2.size]
        set cut3 [rule_nm via3.size]
        set bar [expr {max([rule_nm met3.width], $cut2 + 2 * [rule_nm via2.met3_enclosure], \
                           $cut3 + 2 * [rule_nm via3.met3_enclosure])}]
        set bar_pitch [expr {$bar + [rule_nm met3.space]}]
        set link [expr {max([rule_nm met4.width], $cut3 + 2 * [rule_nm via3.met4_enclosure])}]
        set link_pitch [expr {$link + [rule_nm met4.space]}]
        set pad2 [half_down [expr {$cut2 + 2 * [rule_nm via2.met2_enclosure_end]}]]
        set pad3_long [half_down [expr {$cut3 + 2 * [rule_nm via3.met3_enclosure_end]}]]
        set half_bar [half_down $bar]
        set half_link [half_down $link]
        set half_wire [half_down [rule_nm met2.width]]
        set ring_band [expr {[rule_nm ring.space] + [rule_nm ring.width]}]

        # SIDES
        # The nfet side is placed mirrored and the pfet side upright, so that both turn their gates
        # towards the middle of the cell and their drains away from it.
        set n_side [oriented ${name}_n FS 0 0]
        lassign [dict get $n_side bbox] x1 - x2 -
        set center [expr {$x1 + [half_down [expr {$x2 - $x1}]]}]
        set p_local [oriented ${name}_p N 0 0]
        lassign [dict get $p_local bbox] x1 - x2 -
        set p_dx [expr {$center - $x1 - [half_down [expr {$x2 - $x1}]]}]

        # BARS
        # Each stack lies outside the rings and clear of the n-well, over bare substrate, and a supply
        # bar closes each stack on the side of its ring, so that the nearer bar of A on the nfet side
        # and the nearer bar of B on the pfet side see the same neighbours. Bottom to top: outB outA
        # and a vss bar under the nfet ring; a vss bar, inA inB over it; inA inB and a vdd bar under the
        # pfet ring; a vdd bar, outB outA over it. All stacks keep the same distance from the ring
        # bands, the n-well margin included.
        set margin [expr {[rule_nm met3.space] + [rule_nm nwell.ntap_enclosure]}]
        lassign [dict get $n_side inside] - n_bottom - n_top
        set y(n,in) [expr {$n_top + $ring_band + $margin + $half_bar}]
        set y(n,inA) [expr {$y(n,in) + $bar_pitch}]
        set y(n,inB) [expr {$y(n,inA) + $bar_pitch}]
        set y(p,inA) [expr {$y(n,inB) + $bar_pitch}]
        set y(p,inB) [expr {$y(p,inA) + $bar_pitch}]
        set y(p,in) [expr {$y(p,inB) + $bar_pitch}]
        set p_bottom [expr {$y(p,in) + $half_bar + $margin + $ring_band}]
        lassign [dict get $p_local inside] - p_inside_bottom - -
        set p_dy [expr {$p_bottom - $p_inside_bottom}]
        set p_side [oriented ${name}_p N $p_dx $p_dy]
        lassign [dict get $p_side inside] - - - p_top
        set y(n,out) [expr {$n_bottom - $ring_band - $margin - $half_bar}]
        set y(n,outA) [expr {$y(n,out) - $bar_pitch}]
        set y(n,outB) [expr {$y(n,outA) - $bar_pitch}]
        set y(p,out) [expr {$p_top + $ring_band + $margin + $half_bar}]
        set y(p,outB) [expr {$y(p,out) + $bar_pitch}]
        set y(p,outA) [expr {$y(p,outB) + $bar_pitch}]

        # LINKS
        # The output links run outside the rings, clear of every wire. The input links run only
        # between the strips, either side of the middle shield.
        set count [llength $units]
        lassign [dict get $n_side inside] n_left - n_right -
        lassign [dict get $p_side inside] p_left - p_right -
        set reach [expr {max($center - min($n_left, $p_left), max($n_right, $p_right) - $center) \
                         + $ring_band + $margin + $half_link}]
        set x_link(outA) [expr {$center - $reach}]
        set x_link(outB) [expr {$center + $reach}]
        set x_link(inA) [expr {$center - $link_pitch / 2}]
        set x_link(inB) [expr {$center + $link_pitch / 2}]

        new_cell $name

        # PLACEMENT
        place nside ${name}_n 0 0 FS
        place pside ${name}_p [um $p_dx] [um $p_dy]

        # RINGS
        guard_ring ${name}_ring_p p [box_um [dict get $n_side inside]]
        guard_ring ${name}_ring_n n [box_um [dict get $p_side inside]]
        set ring_p [place ring_p ${name}_ring_p 0 0]
        set ring_n [place ring_n ${name}_ring_n 0 0]

        # WIRES AND BARS
        # Every wire of a group runs to the far bar, so that each crosses the bar of the other net. All
        # bars of inputs span one length, and all bars of outputs another.
        set groups [list \
            $n_side n g {inA inB} [expr {$y(n,inB) + $pad2}] \
            $n_side n d {outA outB} [expr {$y(n,outB) - $pad2}] \
            $p_side p g {inA inB} [expr {$y(p,inA) - $pad2}] \
            $p_side p d {outA outB} [expr {$y(p,outA) + $pad2}]]
        foreach kind {g d} nets {{inA inB} {outA outB}} {
            set span($kind) [list $x_link([lindex $nets 0]) $x_link([lindex $nets 1])]
        }
        # The drains of the dummies at the ends, d0 and the last, belong to outB and outA.
        set members(g) {}
        set members(d) [list d0 1]
        for {set u 0} {$u < $count} {incr u} {
            set index [expr {[lindex $units $u] eq "inA" ? 0 : 1}]
            lappend members(g) g$u $index
            lappend members(d) d[expr {$u + 1}] $index
        }
        lappend members(d) d[expr {$count + 1}] 0
        foreach {side tag kind nets far} $groups {
            foreach {key index} $members($kind) {
                set pad [dict get $side $key]
                set x [center $pad]
                lassign $pad - y1 - y2
                paint_nm metal2 [expr {$x - $half_wire}] [expr {min($y1, $far)}] [expr {$x + $half_wire}] [expr {max($y2, $far)}]
                via via2 $x $y($tag,[lindex $nets $index]) v h
                lappend span($kind) $x
            }
        }
        set reach [expr {max($half_bar, $pad3_long)}]
        foreach {side tag kind nets far} $groups {
            set left [expr {[tcl::mathfunc::min {*}$span($kind)] - $reach}]
            set right [expr {[tcl::mathfunc::max {*}$span($kind)] + $reach}]
            foreach net $nets {
                paint_nm metal3 $left [expr {$y($tag,$net) - $half_bar}] $right [expr {$y($tag,$net) + $half_bar}]
                via via3 $x_link($net) $y($tag,$net) h v
            }

            # supply bar on the shields
            set supply [expr {$kind eq "g" ? "in" : "out"}]
            paint_nm metal3 $left [expr {$y($tag,$supply) - $half_bar}] $right [expr {$y($tag,$supply) + $half_bar}]
            for {set k 0} {$k <= [llength $units]} {incr k} {
                set x [center [dict get $side s$k]]
                if {$x - $pad3_long >= $left && $x + $pad3_long <= $right} {
                    via via2 $x $y($tag,$supply) v h
                }
            }
        }
        # SHIELDS
        foreach {side low high} [list $n_side [expr {$y(n,outB) - $pad2}] [expr {$y(n,inB) + $pad2}] \
                                      $p_side [expr {$y(p,inA) - $pad2}] [expr {$y(p,outA) + $pad2}]] {
            for {set k 0} {$k <= [llength $units]} {incr k} {
                set x [center [dict get $side s$k]]
                paint_nm metal2 [expr {$x - $half_wire}] $low [expr {$x + $half_wire}] $high
            }
        }

        foreach net {inA outA outB inB} {
            set x $x_link($net)
            set strap($net) [list [expr {$x - $half_link}] [expr {min($y(n,$net), $y(p,$net)) - $half_link}] \
                                  [expr {$x + $half_link}] [expr {max($y(n,$net), $y(p,$net)) + $half_link}]]
            paint_nm metal4 {*}$strap($net)
        }

        # PORTS
        # Supply ports are a band's width of the ring at the centre line, so that wire resistance is
        # extracted from a point that A and B share alike.
        foreach {net ring side} [list vdd $ring_n top vss $ring_p bottom] {
            lassign [box_nm [lrange [dict get $ring $side] 1 end]] - y1 - y2
            set half [half_down [expr {$y2 - $y1}]]
            set strap($net) [list [expr {$center - $half}] $y1 [expr {$center - $half + $y2 - $y1}] $y2]
        }
        set labels {}
        foreach net {inA inB outA outB} {
            lappend labels $net metal4 $strap($net)
        }
        return [finish $name [concat $labels [list vdd metal1 $strap(vdd) vss metal1 $strap(vss)]]]
    }
}
