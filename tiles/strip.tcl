namespace eval tiles {}

# A strip is one diffusion with its gates and columns from left to right: column, gate, column, ...,
# column. A column is a net name, or "-" for an uncontacted diffusion gap between two gates of a
# series stack. A gate is {net length}. Gate poly stops at the end caps; the caller draws the heads.
proc tiles::check_strip {type w sequence} {
    check_device $type
    check_grid W $w
    if {[llength $sequence] < 3 || [llength $sequence] % 2 == 0} {
        error "strip sequence must run column, gate, column, ..., column, got [llength $sequence] items"
    }
    set last [expr {[llength $sequence] - 1}]
    foreach {column gate} $sequence {
        if {[llength $column] != 1 || $column eq ""} {
            error "strip column \"$column\" must be one net name or -"
        }
        if {$gate eq ""} {
            break
        }
        if {[llength $gate] != 2} {
            error "strip gate \"$gate\" must be {net length}"
        }
        check_mos $type [lindex $gate 1] $w 1
    }
    foreach index [list 0 $last] {
        if {[lindex $sequence $index] eq "-"} {
            error "a strip must end on contacted columns"
        }
    }
}

proc tiles::strip {name type w sequence} {
    variable device

    build $name {
        check_strip $type $w $sequence
        set kind [dict get $device $type]
        set width [nm $w]

        # RULES IN NM
        set cut [rule_nm licon.size]
        set gate_gap [rule_nm licon.gate_space]
        set cut_inset [rule_nm licon.diff_enclosure_end]
        set end_margin [strip_end_margin]
        set li_over [rule_nm li.enclosure_end]
        set m1_side [rule_nm met1.mcon_enclosure]
        set m1_end [rule_nm met1.mcon_enclosure_end]
        set gap [rule_nm poly.space]
        set endcap [rule_nm poly.endcap]

        # COLUMNS AND GATES
        set x $end_margin
        set columns {}
        set gates {}
        foreach {column gate} $sequence {
            if {$column eq "-"} {
                lappend columns [list - $x $x]
                set x [expr {$x + $gap}]
            } else {
                if {[llength $columns]} {
                    set x [expr {$x + $gate_gap}]
                }
                lappend columns [list $column $x [expr {$x + $cut}]]
                set x [expr {$x + $cut + $gate_gap}]
            }
            if {$gate ne ""} {
                set length [nm [lindex $gate 1]]
                lappend gates [list [lindex $gate 0] $x [expr {$x + $length}]]
                set x [expr {$x + $length}]
            }
        }
        set right [expr {$x - $gate_gap + $end_margin}]

        new_cell $name
        set cut_bottom $cut_inset
        set cut_top [expr {$width - $cut_inset}]

        # DIFFUSION AND GATES
        paint_nm [dict get $kind diff] 0 0 $right $width
        foreach gate $gates {
            lassign $gate - x1 x2
            paint_nm [dict get $kind gate] $x1 0 $x2 $width
            paint_nm poly $x1 -$endcap $x2 0
            paint_nm poly $x1 $width $x2 [expr {$width + $endcap}]
        }

        # CONTACTED COLUMNS
        set result [dict create]
        set index 0
        foreach column $columns {
            lassign $column net x1 x2
            if {$net ne "-"} {
                paint_nm li $x1 [expr {$cut_bottom - $li_over}] $x2 [expr {$cut_top + $li_over}]
                paint_nm [dict get $kind contact] $x1 $cut_bottom $x2 $cut_top
                paint_nm mcon $x1 $cut_bottom $x2 $cut_top
                set stripe [list [expr {$x1 - $m1_side}] [expr {$cut_bottom - $m1_end}] \
                                 [expr {$x2 + $m1_side}] [expr {$cut_top + $m1_end}]]
                paint_nm metal1 {*}$stripe
                dict set result c$index [port_um metal1 $stripe]
            }
            incr index
        }
        set index 0
        foreach gate $gates {
            lassign $gate - x1 x2
            dict set result g$index [port_um poly [list $x1 -$endcap $x2 [expr {$width + $endcap}]]]
            incr index
        }

        # WELL
        set well [dict get $kind well]
        if {$well ne ""} {
            set margin [rule_nm nwell.pdiff_enclosure]
            paint_nm $well -$margin -$margin [expr {$right + $margin}] [expr {$width + $margin}]
        }

        dict set result diff [box_um [list 0 0 $right $width]]
        dict set result bbox [extent]
        ports $name $result
        return $result
    }
}
