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

# The limits below the device rules come from the drawing: the switches lie on the starving strip,
# the starving gate contacts sit between the vss rails, and the pfet strips of the two stages sit side
# by side over their drains. All are in nm to avoid binary rounding at the limits.
proc tiles::check_delay_cell {options} {
    variable rule
    foreach {key type w l} {
        pw1 pfet_01v8_lvt -pw1_w -pw_l  pw2 pfet_01v8_lvt -pw2_w -pw_l
        nw1 nfet_01v8_lvt -nw1_w -nw_l  nw2 nfet_01v8_lvt -nw2_w -nw_l
        ns1 nfet_01v8_lvt -ns_w -ns1_l  ns2 nfet_01v8_lvt -ns_w -ns2_l
    } {
        if {[catch {check_mos $type [dict get $options $l] [dict get $options $w] 1} problem]} {
            error "$key: $problem"
        }
    }
    foreach key {pw_l nw1_w nw2_w nw_l ns_w ns1_l ns2_l} {
        set $key [expr {round([dict get $options -$key] * 1000)}]
    }

    # A load on mid is drawn where both of its sides are given, and none where both are 0.
    set cap_w [dict get $options -cap_w]
    set cap_l [dict get $options -cap_l]
    if {!($cap_w eq "0" && $cap_l eq "0")} {
        check_mim $cap_w $cap_l
    }

    foreach stage {1 2} {
        set width [set nw${stage}_w]
        if {$width > $ns_w} {
            error "nw$stage: W of [decimal [expr {$width / 1000.0}]] um is wider than the starving strip of [decimal [expr {$ns_w / 1000.0}]] um"
        }
    }

    # Below this area the delay spread over mismatch grows past the line's matching budget.
    foreach stage {1 2} {
        set area [expr {2 * $ns_w * [set ns${stage}_l] / 1e6}]
        if {$area < $rule(starving.area_min) - 1e-9} {
            error [format "ns%s: a starving device needs at least %s um2 of gate over its two fingers, got %s" \
                $stage [decimal $rule(starving.area_min)] [decimal $area]]
        }
    }

    # A starving gate contact and its via sit on the gate's centre line, between two rails of the strip.
    set pad [expr {max([rule_nm via1.size] + 2 * [rule_nm via1.met1_enclosure], [via_box via1]) / 2}]
    set rail [expr {[rule_nm licon.size] / 2 + [rule_nm met1.mcon_enclosure]}]
    set least [expr {2 * ($pad + [rule_nm met1.space] + $rail - [rule_nm licon.gate_space] - [rule_nm licon.size] / 2)}]
    foreach stage {1 2} {
        set length [set ns${stage}_l]
        if {$length < $least} {
            error "ns$stage: L of [decimal [expr {$length / 1000.0}]] um leaves no room for the starving gate contact between the vss rails,\
                   at least [decimal [expr {$least / 1000.0}]] um is needed"
        }
    }

    # The drains of the two stages lie ns1_l + ns2_l + 2 nw_l + two gaps + 560 nm apart, and each carries
    # a pfet strip of four gates centred on it. A gap is wider where the strip steps down to a switch.
    set gaps [expr {2 * [step_gap]}]
    foreach stage {1 2} {
        if {[set nw${stage}_w] == $ns_w} {
            set gaps [expr {$gaps - [step_gap] + [rule_nm poly.space]}]
        }
    }
    set fixed [expr {2 * [rule_nm licon.size] + 4 * [rule_nm licon.gate_space] + $gaps + 2 * $nw_l}]
    set strip [expr {2 * [strip_end_margin] + [rule_nm diff.space] + 5 * [rule_nm licon.size] + 8 * [rule_nm licon.gate_space] + 4 * $pw_l}]
    set least [expr {$strip - $fixed}]
    if {$ns1_l + $ns2_l < $least} {
        error "ns: L of [decimal [expr {$ns1_l / 1000.0}]] and [decimal [expr {$ns2_l / 1000.0}]] um put the pfet strips\
               of the two stages too close, together at least [decimal [expr {$least / 1000.0}]] um is needed with this pw L and nw L"
    }
}
