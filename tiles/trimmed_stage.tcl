namespace eval tiles {
    variable trimmed_stage_defaults {
        -starve_w 16   -starve_l 0.45  -starve_nf 5
        -switch_w 4    -switch_l 0.15  -switch_nf 4
        -pull_w 8      -pull_l 0.35
        -driver_wn 4   -driver_ln 0.15
        -driver_wp 4   -driver_lp 0.35
        -bits 6        -unit_w 1       -unit_l 1   -trim_w 0.5
    }
    # the array's own balance, which belongs to its default sizes
    dict set trimmed_stage_defaults -balance [dict get $::tiles::trim_array_defaults -balance]
}

proc tiles::check_trimmed_stage {options} {
    foreach {key type w l nf} {
        starve nfet_01v8_lvt -starve_w -starve_l -starve_nf
        switch nfet_01v8_lvt -switch_w -switch_l -switch_nf
        pull pfet_01v8_lvt -pull_w -pull_l {}
        driver_n nfet_01v8_lvt -driver_wn -driver_ln {}
        driver_p pfet_01v8_lvt -driver_wp -driver_lp {}
    } {
        set fingers [expr {$nf eq "" ? 1 : [dict get $options $nf]}]
        if {[catch {check_mos $type [dict get $options $l] [dict get $options $w] $fingers} problem]} {
            error "$key: $problem"
        }
    }
    check_trim_array [dict create -bits [dict get $options -bits] -unit_w [dict get $options -unit_w] \
        -unit_l [dict get $options -unit_l] -switch_w [dict get $options -trim_w] -switch_l 0.15 \
        -balance [dict get $options -balance]]
}

# A stage starved on its falling edge: the input switch and the starving fingers pull the trimmed node
# down, a plain pfet pulls it up, and an inverter drives the output, whose rising edge is the trimmed
# edge. The nfets sit mirrored in one p+ ring with their gates and drains towards the pfets, the pfets
# in an n+ ring above, and the nets meet on metal3 bars between the rings. The trim array stands to the
# right, its node on the bar of the trimmed node.
proc tiles::trimmed_stage {name args} {
    variable trimmed_stage_defaults

    build $name {
        set options [parse_options tiles::trimmed_stage $trimmed_stage_defaults $args]
        check_trimmed_stage $options
        dict for {key value} $options {
            set [string range $key 1 end] $value
        }

        # DEVICES
        mos ${name}_ns nfet_01v8_lvt $starve_l $starve_w $starve_nf
        mos ${name}_n1 nfet_01v8_lvt $switch_l $switch_w $switch_nf -dummies 0
        mos ${name}_dn nfet_01v8_lvt $driver_ln $driver_wn 1 -dummies 0
        mos ${name}_p1 pfet_01v8_lvt $pull_l $pull_w 1 -dummies 0
        mos ${name}_dp pfet_01v8_lvt $driver_lp $driver_wp 1 -dummies 0
        set trim [trim_array ${name}_trim -bits $bits -unit_w $unit_w -unit_l $unit_l -switch_w $trim_w -balance $balance]

        # RULES IN NM
        set gap [nm 1.2]
        set reach [nm 0.6]
        set ring_band [expr {[rule_nm ring.space] + [rule_nm ring.width]}]
        set well_margin [rule_nm nwell.ntap_enclosure]
        set bar [expr {max([rule_nm met3.width], [rule_nm via2.size] + 2 * [rule_nm via2.met3_enclosure])}]
        set bar_pitch [expr {$bar + [rule_nm met3.space]}]
        set half_bar [half_down $bar]
        set half_wire [half_down [rule_nm met2.width]]
        set margin [expr {[rule_nm met3.space] + $well_margin}]

        # ROWS
        # The nfets are mirrored, so their sources face down and their drain and gate straps face up.
        set x 0
        foreach device {ns n1 dn} {
            set local [oriented ${name}_$device FS 0 0]
            lassign [dict get $local bbox] x1 - x2 -
            set dx($device) [expr {$x - $x1 + $reach}]
            set part($device) [oriented ${name}_$device FS $dx($device) 0]
            set x [expr {$dx($device) + $x2 + $gap}]
        }
        set n_box [bound {*}[lmap device {ns n1 dn} {dict get $part($device) bbox}]]
        lassign $n_box n_x1 n_y1 n_x2 n_y2
        set n_inside [list [expr {$n_x1 - $reach}] $n_y1 [expr {$n_x2 + $reach}] $n_y2]

        set nets {na vn in x out}
        set y0 [expr {$n_y2 + $ring_band + $margin + $half_bar}]
        set index 0
        foreach net $nets {
            set bar_y($net) [expr {$y0 + $index * $bar_pitch}]
            incr index
        }
        set p_bottom [expr {$bar_y(out) + $half_bar + $margin + $ring_band}]

        foreach device {p1 dp} over {n1 dn} {
            set local [oriented ${name}_$device N 0 0]
            lassign [dict get $local bbox] x1 y1 - -
            set dx($device) [expr {$dx($over) - $x1}]
            set dy($device) [expr {$p_bottom - $y1}]
            set part($device) [oriented ${name}_$device N $dx($device) $dy($device)]
        }
        set p_box [bound {*}[lmap device {p1 dp} {dict get $part($device) bbox}]]
        lassign $p_box p_x1 p_y1 p_x2 p_y2
        set p_inside [list [expr {$p_x1 - $reach}] $p_y1 [expr {$p_x2 + $reach}] $p_y2]

        # TRIM ARRAY
        # The array's bottom, the side of its switch ring, lines up with the bottom of the nfet ring.
        lassign [box_nm [dict get $trim bbox]] t1 t2 - -
        set trim_dx [expr {max($n_x2, $p_x2) + $reach + $ring_band + [nm 3] - $t1}]
        set trim_dy [expr {$n_y1 - $ring_band - $t2}]

        new_cell $name

        # PLACEMENT
        foreach device {ns n1 dn} {
            place $device ${name}_$device [um $dx($device)] 0 FS
        }
        foreach device {p1 dp} {
            place $device ${name}_$device [um $dx($device)] [um $dy($device)]
        }
        set array [place trim ${name}_trim [um $trim_dx] [um $trim_dy]]
        guard_ring ${name}_ring_p p [box_um $n_inside]
        guard_ring ${name}_ring_n n [box_um $p_inside]
        set ring_p [place ring_p ${name}_ring_p 0 0]
        set ring_n [place ring_n ${name}_ring_n 0 0]

        # SUPPLIES
        foreach device {ns dn} {
            lassign [dict get $part($device) s] x1 - x2 y2
            paint_nm metal1 $x1 [ring_inner $ring_p bottom] $x2 $y2
        }
        foreach device {p1 dp} {
            lassign [dict get $part($device) s] x1 y1 x2 -
            paint_nm metal1 $x1 $y1 $x2 [ring_inner $ring_n top]
        }

        # RISERS
        # Each strap is widened where needed and carries one via1 and a metal2 wire to its bar. A gate
        # strap reaches out to the left of its device, so that its wire clears the drain's.
        # A pfet wire takes the place of the nfet wire of the same net below it, so that the two meet
        # on one via2.
        set risers {
            ns d na right   ns g vn left
            n1 s na right   n1 d x right    n1 g in left
            dn d out right  dn g x left
            p1 d x {n1 d}   p1 g in {n1 g}
            dp d out {dn d} dp g x {dn g}
        }
        set span [dict create]
        set inset [expr {[half_down [via_box via1]] + [rule_nm via1.met1_enclosure_end]}]
        foreach {device terminal net where} $risers {
            lassign [dict get $part($device) $terminal] x1 y1 x2 y2
            switch $where {
                left {
                    set x [expr {$x1 - $reach + $inset}]
                }
                right {
                    set x [expr {$x2 - $inset}]
                }
                center {
                    set x [middle [list $x1 $y1 $x2 $y2] x]
                }
                default {
                    set x $chosen($where)
                }
            }
            set x [expr {$x / [rule_nm grid] * [rule_nm grid]}]
            set chosen([list $device $terminal]) $x
            paint_nm metal1 [expr {min($x1, $x - $inset)}] $y1 [expr {max($x2, $x + $inset)}] $y2
            set y [middle [list $x1 $y1 $x2 $y2] y]
            via via1 $x $y h v
            set target $bar_y($net)
            paint_nm metal2 [expr {$x - $half_wire}] [expr {min($y, $target)}] [expr {$x + $half_wire}] [expr {max($y, $target)}]
            via via2 $x $target v h
            dict lappend span $net $x
        }

        # BARS
        lassign [box_nm [extent]] cell_x1 - - -
        set spine_x [middle [box_nm [lrange [dict get $array top] 1 end]] x]
        set ends [dict create vn $cell_x1 in $cell_x1 x $spine_x]
        dict for {net xs} $span {
            lappend xs {*}[expr {[dict exists $ends $net] ? [dict get $ends $net] : {}}]
            set left [expr {[tcl::mathfunc::min {*}$xs] - $half_bar}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + $half_bar}]
            if {$net eq "out"} {
                set right [expr {$right + [nm 1]}]
            }
            set box($net) [list $left [expr {$bar_y($net) - $half_bar}] $right [expr {$bar_y($net) + $half_bar}]]
            paint_nm metal3 {*}$box($net)
        }
        via via3 $spine_x $bar_y(x) h v
        lassign [box_nm [lrange [dict get $array top] 1 end]] s1 s2 s3 s4
        paint_nm metal4 $s1 [expr {min($bar_y(x) - $half_bar, $s2)}] $s3 [expr {max($bar_y(x) + $half_bar, $s2)}]

        # VSS OF THE ARRAY
        lassign [box_nm [lrange [dict get $ring_p bottom] 1 end]] r1 r2 r3 r4
        lassign [box_nm [lrange [dict get $array vss] 1 end]] a1 a2 a3 a4
        paint_nm metal1 $r3 [expr {max($r2, $a2)}] [expr {$a1 + [rule_nm grid]}] [expr {min($r4, $a4)}]

        # PORTS
        set labels {}
        foreach net {vn in} {
            lassign $box($net) x1 y1 - y2
            lappend labels $net metal3 [list $x1 $y1 [expr {$x1 + $bar}] $y2]
        }
        lassign $box(out) - y1 x2 y2
        lappend labels out metal3 [list [expr {$x2 - $bar}] $y1 $x2 $y2]
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend labels trim$bit metal2 [box_nm [lrange [dict get $array trim$bit] 1 end]]
        }
        lappend labels vdd metal1 [box_nm [lrange [dict get $ring_n top] 1 end]]
        lappend labels vss metal1 [box_nm [lrange [dict get $ring_p bottom] 1 end]]
        return [finish $name $labels]
    }
}
