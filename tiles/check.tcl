if {![info exists ::tiles::rule(grid)]} {
    source [file join [file dirname [file normalize [info script]]] rules.tcl]
}

namespace eval tiles {}

# Computed rule values to the nanometre, so that 2 * 0.12 + 0.17 prints as 0.41.
proc tiles::decimal {value} {
    return [string trimright [string trimright [format %.3f $value] 0] .]
}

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

# Open holds the cells whose drawing is under way, outermost first, ending with the one being edited.
proc tiles::check_cell {name open} {
    if {$name eq ""} {
        error "cell name must not be empty"
    }
    if {[regexp {\s} $name]} {
        error "cell name \"$name\" must not contain whitespace"
    }
    if {$name eq [lindex $open end]} {
        error "cell \"$name\" is the cell being edited and cannot be drawn into itself"
    }
    if {$name in $open} {
        error "cell \"$name\" is still being drawn ([join $open { > }]) and cannot be drawn into itself"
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
        error "ring width must be at least [decimal $least] um ($kit_rule(licon.tap_enclosure_end)), got $width"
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

# The limits below the device rules come from the drawing: where the starving gate contacts sit
# beside the switch gate bars, where the two pfet switch strips sit, and where the load capacitor
# meets its vss column. All are in nm to avoid binary rounding at the limits.
proc tiles::check_delay_cell {options} {
    variable rule
    foreach {key type w l} {pw pfet_01v8_lvt -pw_w -pw_l nw nfet_01v8_lvt -n_w -nw_l ns nfet_01v8_lvt -n_w -ns_l} {
        if {[catch {check_mos $type [dict get $options $l] [dict get $options $w] 1} problem]} {
            error "$key: $problem"
        }
    }
    check_mim [dict get $options -cap_w] [dict get $options -cap_l]
    foreach key {pw_l n_w nw_l ns_l cap_w cap_l} {
        set $key [expr {round([dict get $options -$key] * 1000)}]
    }

    # Below this area the delay spread over mismatch grows past the line's matching budget.
    set area [expr {2 * $n_w * $ns_l / 1e6}]
    if {$area < $rule(starving.area_min) - 1e-9} {
        error [format "ns: a starving device needs at least %s um2 of gate over its two fingers, got %s" \
            [decimal $rule(starving.area_min)] [decimal $area]]
    }

    set least [expr {max(380, 755 - $nw_l)}]
    if {$ns_l < $least} {
        error "ns: L of [decimal [expr {$ns_l / 1000.0}]] um leaves no room for the starving gate contact beside the switch gate bar,\
               at least [decimal [expr {$least / 1000.0}]] um is needed with this nw L"
    }
    set least [expr {2 * $pw_l + 330 - $nw_l}]
    if {$ns_l < $least} {
        error "ns: L of [decimal [expr {$ns_l / 1000.0}]] um puts the pfet switch strips of the two stages too close,\
               at least [decimal [expr {$least / 1000.0}]] um is needed with this pw L"
    }
    if {$cap_l > $n_w} {
        error "cap: L of [decimal [expr {$cap_l / 1000.0}]] um reaches past the nfet strip to the starving gate contacts,\
               at most [decimal [expr {$n_w / 1000.0}]] um fits this n_w"
    }
    set most [expr {2 * $ns_l + $nw_l - 830}]
    if {$cap_w > $most} {
        error "cap: W of [decimal [expr {$cap_w / 1000.0}]] um reaches past the left end of the cell,\
               at most [decimal [expr {$most / 1000.0}]] um fits this ns L"
    }
}
