if {![info exists ::tiles::rule(grid)]} {
    source [file join [file dirname [file normalize [info script]]] rules.tcl]
}

namespace eval tiles {}

# Plain decimals only: Tcl 8.6 would also read hex and binary, and read 010 as octal.
proc tiles::check_number {name value} {
    if {![regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name must be a number in um, got \"$value\""
    }
}

# Decimal test on nanometres, so that 0.3 or 1.15 pass despite binary floating point.
proc tiles::check_grid {name value} {
    variable rule
    check_number $name $value
    set step [expr {round($rule(grid) * 1000)}]
    set scaled [expr {$value * 1000.0}]
    set whole [expr {round($scaled)}]
    if {abs($scaled - $whole) > 1e-6 || $whole % $step != 0} {
        error "$name of $value um is off the $step nm grid"
    }
}

proc tiles::check_device {type} {
    variable device
    if {![dict exists $device $type]} {
        error "unknown device type \"$type\", expected one of [join [dict keys $device] {, }]"
    }
}

proc tiles::check_fingers {nf} {
    if {![regexp {^-?(0|[1-9][0-9]*)$} $nf]} {
        error "nf must be a whole number of fingers, got \"$nf\""
    }
    if {$nf < 1} {
        error "nf must be at least 1, got $nf"
    }
}

proc tiles::check_mos {type l w nf} {
    variable rule
    check_device $type
    check_grid L $l
    check_grid W $w
    check_fingers $nf
    set least $rule($type.l_min)
    if {$l < $least - 1e-9} {
        error "$type needs L of at least $least um, got $l"
    }
    if {$w < $rule(mos.w_min) - 1e-9} {
        error "$type needs W of at least $rule(mos.w_min) um per finger, got $w"
    }
}

proc tiles::check_flag {name value} {
    if {$value ni {0 1}} {
        error "$name must be 0 or 1, got \"$value\""
    }
}

proc tiles::check_box {name box} {
    if {[llength $box] != 4} {
        error "$name must be a box {x1 y1 x2 y2} in um, got \"$box\""
    }
    lassign $box x1 y1 x2 y2
    foreach part {x1 y1 x2 y2} {
        check_grid "$name $part" [set $part]
    }
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "$name must have x1 < x2 and y1 < y2, got \"$box\""
    }
}

proc tiles::check_ring {kind inner space width} {
    variable rule
    variable kit_rule
    if {$kind ni {p n}} {
        error "guard ring kind must be p or n, got \"$kind\""
    }
    check_box "inner box" $inner
    check_grid "ring space" $space
    check_grid "ring width" $width
    if {$space < $rule(ring.space) - 1e-9} {
        error "ring space must be at least $rule(ring.space) um ($kit_rule(ring.space)), got $space"
    }
    set least [expr {2 * $rule(licon.tap_enclosure_end) + $rule(licon.size)}]
    if {$width < $least - 1e-9} {
        error "ring width must be at least $least um ($kit_rule(licon.tap_enclosure_end)), got $width"
    }
    lassign $inner x1 y1 x2 y2
    set reach [expr {min($x2 - $x1, $y2 - $y1) / 2.0 + $space}]
    if {$reach > $rule(latchup.distance)} {
        error "guard ring leaves a point [format %.3f $reach] um from its tap, over the latch-up distance\
               of $rule(latchup.distance) um ($kit_rule(latchup.distance))"
    }
}

proc tiles::check_mim {width length} {
    variable rule
    variable kit_rule
    check_grid "MIM W" $width
    check_grid "MIM L" $length
    foreach {side value} [list W $width L $length] {
        if {$value < $rule(capm.width) - 1e-9} {
            error "MIM $side must be at least $rule(capm.width) um ($kit_rule(capm.width)), got $value"
        }
    }
}

# Every strip of the delay cell ends on its source at both sides, so each needs an even nf.
proc tiles::check_delay_cell {options} {
    foreach {key type} {ps pfet_01v8_lvt pw pfet_01v8_lvt nw nfet_01v8_lvt ns nfet_01v8_lvt} {
        set nf [dict get $options -${key}_nf]
        if {[catch {check_mos $type [dict get $options -${key}_l] [dict get $options -${key}_w] $nf} problem]} {
            error "$key: $problem"
        }
        if {$nf % 2} {
            error "$key: nf must be even so that the strip ends on its source, got $nf"
        }
    }

    # Below this area the delay spread over mismatch grows past the line's matching budget.
    variable rule
    foreach key {ps ns} {
        set area [expr {[dict get $options -${key}_l] * [dict get $options -${key}_w] * [dict get $options -${key}_nf]}]
        if {$area < $rule(starving.area_min) - 1e-9} {
            error [format "%s: a starving device needs at least %g um2 of gate, got %g" $key $rule(starving.area_min) $area]
        }
    }
    check_mim [dict get $options -cap_w] [dict get $options -cap_l]
}
