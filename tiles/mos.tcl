namespace eval tiles {}

proc tiles::parse_options {command defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$command: options come in pairs, got \"$arguments\""
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$command: unknown option \"$key\", expected [join [dict keys $defaults] {, }]"
        }
        dict set options $key $value
    }
    return $options
}

# Finger order is S D S D ... from the left; an odd nf ends on D.
proc tiles::column_net {column nf dummies} {
    set real [expr {min(max($column - $dummies, 0), $nf)}]
    return [expr {$real % 2 ? "d" : "s"}]
}

proc tiles::mos {name type l w nf args} {
    variable device

    build $name {
        check_mos $type $l $w $nf
        set options [parse_options tiles::mos {-dummies 1} $args]
        set dummies [dict get $options -dummies]
        check_flag -dummies $dummies

        set kind [dict get $device $type]
        set length [nm $l]
        set width [nm $w]

        # RULES IN NM
        set cut [rule_nm licon.size]
        set gate_gap [rule_nm licon.gate_space]
        set cut_inset [rule_nm licon.diff_enclosure_end]
        set end_margin [strip_end_margin]
        set li_over [rule_nm li.enclosure_end]
        set m1_side [rule_nm met1.mcon_enclosure]
        set m1_end [rule_nm met1.mcon_enclosure_end]
        set m1_space [rule_nm met1.space]
        set poly_side [rule_nm licon.poly_enclosure]
        set poly_end [rule_nm licon.poly_enclosure_end]
        set poly_space [rule_nm poly.space]
        set endcap [rule_nm poly.endcap]
        set pc_gap [rule_nm [dict get $kind pc_space]]
        set strap [rule_nm strap.width]
        if {$strap < $cut + 2 * $m1_side} {
            error "strap.width is too narrow to hold an mcon"
        }
        set strap_inset [half_down [expr {$strap - $cut}]]

        # COLUMNS AND GATES
        set gates [expr {$nf + 2 * $dummies}]
        set pitch [expr {$length + $cut + 2 * $gate_gap}]
        set right [expr {2 * $end_margin + ($gates + 1) * $cut + $gates * ($length + 2 * $gate_gap)}]
        set columns {}
        for {set j 0} {$j <= $gates} {incr j} {
            lappend columns [expr {$end_margin + $j * $pitch}] [column_net $j $nf $dummies]
        }
        set gate_list {}
        for {set i 0} {$i < $gates} {incr i} {
            set x [expr {$end_margin + $cut + $gate_gap + $i * $pitch}]
            if {$i < $dummies} {
                set net [column_net 0 $nf $dummies]
            } elseif {$i >= $gates - $dummies} {
                set net [column_net $gates $nf $dummies]
            } else {
                set net g
            }
            lappend gate_list $x $net
        }

        # HEIGHTS
        # The S strap runs above the strip; the D strap and below it the gate strap run underneath.
        set cut_bottom $cut_inset
        set cut_top [expr {$width - $cut_inset}]
        set stripe_bottom [expr {$cut_bottom - $m1_end}]
        set stripe_top [expr {$cut_top + $m1_end}]
        set s_bottom [expr {max($width + $pc_gap - $m1_side, $stripe_top + $m1_space)}]
        set s_top [expr {$s_bottom + $strap}]
        set d_top [expr {min(-$pc_gap + $m1_side, $stripe_bottom - $m1_space)}]
        set d_bottom [expr {$d_top - $strap}]
        set upper_cut_low [expr {$s_bottom + $m1_side}]
        set lower_cut_high [expr {$d_top - $m1_side}]
        # The gate bar must also clear the poly head of a dummy contacted on the D strap.
        set head_low [expr {$lower_cut_high - $cut - $poly_end}]
        set metal_above_cut [expr {$strap - $strap_inset - $cut}]
        set gate_cut_top [expr {min($d_bottom - $m1_space - $metal_above_cut, $head_low - $poly_space - $poly_side)}]
        set gate_cut_bottom [expr {$gate_cut_top - $cut}]
        set g_bottom [expr {$gate_cut_bottom - $strap_inset}]
        set g_top [expr {$g_bottom + $strap}]
        set bar_bottom [expr {$gate_cut_bottom - $poly_side}]
        set bar_top [expr {$gate_cut_top + $poly_side}]

        new_cell $name
        set diff [dict get $kind diff]
        set contact [dict get $kind contact]

        # DIFFUSION AND GATES
        paint_nm $diff 0 0 $right $width
        set real_gates {}
        foreach {x net} $gate_list {
            paint_nm [dict get $kind gate] $x 0 [expr {$x + $length}] $width
            if {$net eq "g"} {
                lappend real_gates $x
            }
        }

        # GATE BAR
        set bar_left [lindex $real_gates 0]
        set bar_right [expr {[lindex $real_gates end] + $length}]
        set least [expr {$cut + 2 * $poly_end}]
        if {$bar_right - $bar_left < $least} {
            set grow [half_up [expr {$least - ($bar_right - $bar_left)}]]
            set bar_left [expr {$bar_left - $grow}]
            set bar_right [expr {$bar_right + $grow}]
        }
        paint_nm poly $bar_left $bar_bottom $bar_right $bar_top
        foreach x $real_gates {
            paint_nm poly $x $bar_bottom [expr {$x + $length}] 0
            paint_nm poly $x $width [expr {$x + $length}] [expr {$width + $endcap}]
        }
        set gate_cut_left [expr {$bar_left + $poly_end}]
        set gate_cut_right [expr {$bar_right - $poly_end}]
        paint_nm li $bar_left $gate_cut_bottom $bar_right $gate_cut_top
        paint_nm pc $gate_cut_left $gate_cut_bottom $gate_cut_right $gate_cut_top
        paint_nm mcon $gate_cut_left $gate_cut_bottom $gate_cut_right $gate_cut_top
        set g_box [list [expr {$gate_cut_left - $m1_end}] $g_bottom [expr {$gate_cut_right + $m1_end}] $g_top]
        paint_nm metal1 {*}$g_box

        # DUMMY GATES
        foreach {x net} $gate_list {
            if {$net eq "g"} {
                continue
            }
            set cut_left [expr {$x + [half_down [expr {$length - $cut}]]}]
            set cut_right [expr {$cut_left + $cut}]
            if {$net eq "s"} {
                set cut_low $upper_cut_low
                set cut_high [expr {$cut_low + $cut}]
                paint_nm poly $x $width [expr {$x + $length}] [expr {$cut_high + $poly_end}]
                paint_nm poly $x -$endcap [expr {$x + $length}] 0
            } else {
                set cut_high $lower_cut_high
                set cut_low [expr {$cut_high - $cut}]
                paint_nm poly $x [expr {$cut_low - $poly_end}] [expr {$x + $length}] 0
                paint_nm poly $x $width [expr {$x + $length}] [expr {$width + $endcap}]
            }
            paint_nm poly [expr {$cut_left - $poly_side}] [expr {$cut_low - $poly_end}] \
                          [expr {$cut_right + $poly_side}] [expr {$cut_high + $poly_end}]
            paint_nm li [expr {$cut_left - $li_over}] $cut_low [expr {$cut_right + $li_over}] $cut_high
            paint_nm pc $cut_left $cut_low $cut_right $cut_high
            paint_nm mcon $cut_left $cut_low $cut_right $cut_high
        }

        # SOURCE AND DRAIN COLUMNS
        set reach(s) {}
        set reach(d) {}
        foreach {x net} $columns {
            set x2 [expr {$x + $cut}]
            paint_nm li $x [expr {$cut_bottom - $li_over}] $x2 [expr {$cut_top + $li_over}]
            paint_nm $contact $x $cut_bottom $x2 $cut_top
            paint_nm mcon $x $cut_bottom $x2 $cut_top
            set m1_left [expr {$x - $m1_side}]
            set m1_right [expr {$x2 + $m1_side}]
            if {$net eq "s"} {
                paint_nm metal1 $m1_left $stripe_bottom $m1_right $s_top
            } else {
                paint_nm metal1 $m1_left $d_bottom $m1_right $stripe_top
            }
            lappend reach($net) $m1_left $m1_right
        }

        # STRAPS
        set s_box [list [tcl::mathfunc::min {*}$reach(s)] $s_bottom [tcl::mathfunc::max {*}$reach(s)] $s_top]
        set d_box [list [tcl::mathfunc::min {*}$reach(d)] $d_bottom [tcl::mathfunc::max {*}$reach(d)] $d_top]
        paint_nm metal1 {*}$s_box
        paint_nm metal1 {*}$d_box

        # WELL
        # The well covers the straps too, so that even a narrow strip meets the well width.
        set well [dict get $kind well]
        if {$well ne ""} {
            set margin [rule_nm nwell.pdiff_enclosure]
            lassign [box_nm [extent]] x1 y1 x2 y2
            paint_nm $well [expr {min($x1, -$margin)}] [expr {min($y1, -$margin)}] \
                           [expr {max($x2, $right + $margin)}] [expr {max($y2, $width + $margin)}]
        }

        set result [dict create \
            g [port_um metal1 $g_box] \
            d [port_um metal1 $d_box] \
            s [port_um metal1 $s_box] \
            bbox [extent]]
        ports $name $result
        return $result
    }
}
