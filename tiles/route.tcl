namespace eval tiles {
    # Contact type, then the lower and upper metal as Magic and the rule table name them
    variable via_layers {
        via1 {metal1 met1 metal2 met2}
        via2 {metal2 met2 metal3 met3}
        via3 {metal3 met3 metal4 met4}
    }
}

# BOXES IN NM

# Ports of a cell as plain nm boxes, as they land when placed at dx dy in the given orientation.
proc tiles::oriented {cell orient dx dy} {
    variable orientation
    set matrix [lindex [dict get $orientation $orient] 1]
    set result [dict create]
    dict for {key value} [ports $cell] {
        if {[llength $value] == 5} {
            set value [lrange $value 1 end]
        }
        dict set result $key [transform_box $matrix $dx $dy [box_nm $value]]
    }
    return $result
}

proc tiles::middle {box axis} {
    lassign $box x1 y1 x2 y2
    if {$axis eq "x"} {
        return [expr {$x1 + [half_down [expr {$x2 - $x1}]]}]
    }
    return [expr {$y1 + [half_down [expr {$y2 - $y1}]]}]
}

proc tiles::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc tiles::bound {args} {
    return [list [tcl::mathfunc::min {*}[lmap box $args {lindex $box 0}]] \
                 [tcl::mathfunc::min {*}[lmap box $args {lindex $box 1}]] \
                 [tcl::mathfunc::max {*}[lmap box $args {lindex $box 2}]] \
                 [tcl::mathfunc::max {*}[lmap box $args {lindex $box 3}]]]
}

proc tiles::grid_up {length} {
    set step [rule_nm grid]
    return [expr {int(ceil(double($length) / $step)) * $step}]
}

# VIAS

# Magic draws a via as its cut grown by the lower metal's enclosure and cuts it again on GDS output.
proc tiles::via_box {kind} {
    variable via_layers
    lassign [dict get $via_layers $kind] - lower
    return [expr {[rule_nm $kind.size] + 2 * [rule_nm $kind.${lower}_enclosure]}]
}

# A pad of the given metal around a cut centred on x y (nm), stretched along axis h or v.
proc tiles::via_pad {kind metal x y axis} {
    variable via_layers
    set prefix [dict get [dict get $via_layers $kind] $metal]
    set cut [rule_nm $kind.size]
    set long [expr {$cut + 2 * [rule_nm $kind.${prefix}_enclosure_end]}]
    set short [expr {max($cut + 2 * [rule_nm $kind.${prefix}_enclosure], [via_box $kind])}]
    if {$axis eq "h"} {
        set half_x [expr {$long / 2}]
        set half_y [expr {$short / 2}]
    } else {
        set half_x [expr {$short / 2}]
        set half_y [expr {$long / 2}]
    }
    return [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

# One via centred on x y in nm, with pads stretched along lower and upper (h or v).
proc tiles::via {kind x y {lower h} {upper h}} {
    variable via_layers
    if {![dict exists $via_layers $kind]} {
        error "unknown via \"$kind\", expected one of [join [dict keys $via_layers] {, }]"
    }
    foreach axis [list $lower $upper] {
        if {$axis ni {h v}} {
            error "via pad axis must be h or v, got \"$axis\""
        }
    }
    lassign [dict get $via_layers $kind] bottom - top -
    set pads [dict create \
        $bottom [via_pad $kind $bottom $x $y $lower] \
        $top [via_pad $kind $top $x $y $upper]]
    dict for {metal box} $pads {
        paint_nm $metal {*}$box
    }
    set half [expr {[via_box $kind] / 2}]
    paint_nm $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    return $pads
}

# A via1 on a strap that runs along axis (h or v), with the strap widened along it to hold the pad.
proc tiles::strap_via {x y strap axis upper} {
    set pads [via via1 $x $y $axis $upper]
    lassign [bound [dict get $pads metal1] $strap] x1 y1 x2 y2
    if {$axis eq "h"} {
        lassign $strap - y1 - y2
    } else {
        lassign $strap x1 - x2 -
    }
    paint_nm metal1 $x1 $y1 $x2 $y2
}
