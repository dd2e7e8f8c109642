namespace eval tiles {}

# A strip is one diffusion with its gates and columns from left to right: column, gate, column, ...,
# column. A column is a net name, or "-" for an uncontacted diffusion gap between two gates of a
# series stack. A gate is {net length} or {net length width}. A gate narrower than the strip lies along
# its top edge, and so do the columns between such gates; a run of narrow gates meets a full gate only
# across an uncontacted gap, where the diffusion steps down a source/drain extension beyond the full
# gate and a poly-to-diffusion space from the narrow one. Gate poly stops at the end caps; the caller
# draws the heads.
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
        if {[llength $gate] ni {2 3}} {
            error "strip gate \"$gate\" must be {net length} or {net length width}"
        }
        set width [expr {[llength $gate] == 3 ? [lindex $gate 2] : $w}]
        check_mos $type [lindex $gate 1] $width 1
        if {[nm $width] > [nm $w]} {
            error "strip gate \"$gate\" is wider than the strip's $w um"
        }
    }
    set widths [strip_widths $w $sequence]
    set index 0
    foreach {column gate} $sequence {
        if {$index > 0} {
            set left [lindex $widths [expr {$index - 1}]]
            set right [expr {$gate eq "" ? $left : [lindex $widths [expr {$index + 1}]]}]
            if {$index == [llength $sequence] - 1} {
                set right $left
            }
            if {$left != $right && $column ne "-"} {
                error "strip gates of [um $left] and [um $right] um meet at column \"$column\"; gates of two widths meet only across a -"
            }
        }
        incr index 2
    }
    foreach index [list 0 $last] {
        if {[lindex $sequence $index] eq "-"} {
            error "a strip must end on contacted columns"
        }
    }
}

# The width of each gate of a sequence in nm, at the gate's index in the sequence, and of each
# column the width of the gate on its left, or on its right for the first column.
proc tiles::strip_widths {w sequence} {
    set widths {}
    set index 0
    foreach item $sequence {
        if {$index % 2} {
            lappend widths [nm [expr {[llength $item] == 3 ? [lindex $item 2] : $w}]]
        } else {
            lappend widths {}
        }
        incr index
    }
    for {set i 0} {$i < [llength $widths]} {incr i 2} {
        set side [expr {$i == 0 ? 1 : $i - 1}]
        lset widths $i [lindex $widths $side]
    }
    return $widths
}

# An uncontacted gap where the diffusion steps, in nm: the full diffusion runs a source/drain extension
# (poly.7) beyond the wide gate, and the narrow one a poly-to-diffusion space (poly.4) to the narrow gate.
proc tiles::step_gap {} {
    return [expr {max([rule_nm poly.space], [rule_nm diff.extension] + [rule_nm poly.diff_space])}]
}

# The plan of a strip in nm: its columns {net x1 x2 height}, its gates {net x1 x2 height}, its pieces
# of diffusion {x1 x2 height}, all along the strip's top edge, and the x of its right edge. A gap
# between gates of two widths is split where the diffusion steps down.
proc tiles::strip_plan {w sequence} {
    set cut [rule_nm licon.size]
    set gate_gap [rule_nm licon.gate_space]
    set end_margin [strip_end_margin]
    set gap [rule_nm poly.space]
    set step [rule_nm poly.diff_space]
    set widths [strip_widths $w $sequence]

    set x $end_margin
    set columns {}
    set gates {}
    set pieces [list [list 0 $x [lindex $widths 0]]]
    set index 0
    foreach {column gate} $sequence {
        set own [lindex $widths $index]
        if {$column eq "-"} {
            set before [lindex $widths [expr {$index - 1}]]
            set after [lindex $widths [expr {$index + 1}]]
            lappend columns [list - $x $x $own]
            set span [expr {$before == $after ? $gap : [step_gap]}]
            if {$before > $after} {
                lappend pieces [list $x [expr {$x + $span - $step}] $before] [list [expr {$x + $span - $step}] [expr {$x + $span}] $after]
            } elseif {$before < $after} {
                lappend pieces [list $x [expr {$x + $step}] $before] [list [expr {$x + $step}] [expr {$x + $span}] $after]
            } else {
                lappend pieces [list $x [expr {$x + $span}] $before]
            }
            set x [expr {$x + $span}]
        } else {
            set start $x
            if {[llength $columns]} {
                set x [expr {$x + $gate_gap}]
            }
            lappend columns [list $column $x [expr {$x + $cut}] $own]
            set x [expr {$x + $cut + $gate_gap}]
            set stop [expr {$gate eq "" ? $x - $gate_gap + $end_margin : $x}]
            lappend pieces [list $start $stop $own]
        }
        if {$gate ne ""} {
            set length [nm [lindex $gate 1]]
            set height [lindex $widths [expr {$index + 1}]]
            lappend gates [list [lindex $gate 0] $x [expr {$x + $length}] $height]
            lappend pieces [list $x [expr {$x + $length}] $height]
            set x [expr {$x + $length}]
        }
        incr index 2
    }
    return [dict create columns $columns gates $gates pieces $pieces right [expr {$x - $gate_gap + $end_margin}]]
}

proc tiles::strip {name type w sequence} {
    variable device

    build $name {
        check_strip $type $w $sequence
        set kind [dict get $device $type]
        set width [nm $w]

        # RULES IN NM
        set cut_inset [rule_nm licon.diff_enclosure_end]
        set li_over [rule_nm li.enclosure_end]
        set m1_side [rule_nm met1.mcon_enclosure]
        set m1_end [rule_nm met1.mcon_enclosure_end]
        set endcap [rule_nm poly.endcap]

        # COLUMNS AND GATES
        set plan [strip_plan $w $sequence]
        dict with plan {}

        new_cell $name

        # DIFFUSION AND GATES
        foreach piece $pieces {
            lassign $piece x1 x2 height
            if {$x2 > $x1} {
                paint_nm [dict get $kind diff] $x1 [expr {$width - $height}] $x2 $width
            }
        }
        foreach gate $gates {
            lassign $gate - x1 x2 height
            set bottom [expr {$width - $height}]
            paint_nm [dict get $kind gate] $x1 $bottom $x2 $width
            paint_nm poly $x1 [expr {$bottom - $endcap}] $x2 $bottom
            paint_nm poly $x1 $width $x2 [expr {$width + $endcap}]
        }

        # CONTACTED COLUMNS
        set result [dict create]
        set index 0
        foreach column $columns {
            lassign $column net x1 x2 height
            set cut_bottom [expr {$width - $height + $cut_inset}]
            set cut_top [expr {$width - $cut_inset}]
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
            lassign $gate - x1 x2 height
            dict set result g$index [port_um poly [list $x1 [expr {$width - $height - $endcap}] $x2 [expr {$width + $endcap}]]]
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
