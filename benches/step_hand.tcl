namespace eval step_hand {}

proc step_hand::read_text {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A number given in a kit file as "name = value" or "name = {value*...}", first occurrence.
proc step_hand::kit_value {path name} {
    set text [read_text $path "kit file"]
    set pattern [string map [list NAME $name] {[\s+]NAME\s*=\s*\x7b?\s*([-+0-9.eE]+)}]
    if {![regexp -nocase $pattern $text -> value]} {
        error "no $name in $path"
    }
    if {![string is double -strict $value]} {
        error "$name in $path is not a number: \"$value\""
    }
    return $value
}

# Values of the kit at tt that the estimate needs, in fF, um and their products.
proc step_hand::kit {pdk} {
    set spice [file join $pdk libs.ref sky130_fd_pr spice]
    set rc [file join $pdk libs.tech ngspice r+c res_typical__cap_typical__lin.spice]
    set epsilon_ox [expr {3.9 * 8.854e-3}]
    set result [dict create \
        camimc [expr {[kit_value $rc camimc] * 1e15}] \
        cpmimc [expr {[kit_value $rc cpmimc] * 1e15}]]
    foreach type {nfet pfet} {
        set path [file join $spice sky130_fd_pr__${type}_01v8_lvt.pm3.spice]
        dict set result $type cox [expr {$epsilon_ox / ([kit_value $path toxe] * 1e9) * 1e3}]
        dict set result $type cgdo [expr {[kit_value $path cgdo] * 1e9}]
        dict set result $type cj [expr {[kit_value $path cjs] * 1e3}]
        dict set result $type cjsw [expr {[kit_value $path cjsws] * 1e9}]
    }
    return $result
}

# Lines of one subcircuit of a netlist, continuation lines joined.
proc step_hand::subcircuit {path name} {
    set text [read_text $path netlist]
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            return $body
        } elseif {$inside} {
            lappend body $words
        }
    }
    error "no subcircuit $name in $path"
}

# A value with an ngspice scale suffix, in fF when the value is a capacitance.
proc step_hand::femtofarads {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(f|p|a|n)?$} $text -> number scale]} {
        error "cannot read the capacitance \"$text\""
    }
    set factor [dict get {"" 1e15 f 1 p 1e3 a 1e-3 n 1e6} [string tolower $scale]]
    return [expr {$number * $factor}]
}

proc step_hand::on_net {node net} {
    return [expr {$node eq $net || [string match "${net}__*" $node]}]
}

# Load of one net of an extracted subcircuit in fF, by part: the wiring capacitance extracted on its
# pieces (leaving out that to the nets in skip), the gates on it (area times oxide capacitance, and the
# overlap on both sides), the drain and source junctions on it (area and perimeter), and the MIM
# capacitors with a plate on it.
proc step_hand::node_load {body net kit {skip {}}} {
    set load [dict create wiring 0.0 gate 0.0 junction 0.0 mim 0.0]
    foreach words $body {
        set name [string tolower [lindex $words 0]]
        switch -- [string index $name 0] {
            c {
                lassign $words - a b value
                set other [expr {[on_net $a $net] ? $b : $a}]
                if {[lsearch -exact -inline [lmap each $skip {on_net $other $each}] 1] ne ""} {
                    continue
                }
                if {[on_net $a $net] != [on_net $b $net]} {
                    dict set load wiring [expr {[dict get $load wiring] + [femtofarads $value]}]
                }
            }
            x {
                set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
                if {$model eq ""} {
                    error "device \"[lindex $words 0]\" names no kit model"
                }
                set parameters [dict create]
                foreach word $words {
                    if {[regexp {^([a-z]+)=([-+0-9.eE]+)$} [string tolower $word] -> key value]} {
                        dict set parameters $key $value
                    }
                }
                if {[regexp {__([np]fet)_01v8_lvt$} $model -> type]} {
                    lassign $words - drain gate source
                    set w [dict get $parameters w]
                    set l [dict get $parameters l]
                    set k [dict get $kit $type]
                    if {[on_net $gate $net]} {
                        dict set load gate [expr {[dict get $load gate] + $w * $l * [dict get $k cox] + 2 * $w * [dict get $k cgdo]}]
                    }
                    foreach {node area perimeter} [list $drain ad pd $source as ps] {
                        if {[on_net $node $net] && [dict exists $parameters $area]} {
                            dict set load junction [expr {[dict get $load junction] + \
                                [dict get $parameters $area] * [dict get $k cj] + \
                                [dict get $parameters $perimeter] * [dict get $k cjsw]}]
                        }
                    }
                } elseif {[string match *cap_mim_m3_1 $model]} {
                    lassign $words - a b
                    if {[on_net $a $net] || [on_net $b $net]} {
                        set w [dict get $parameters w]
                        set l [dict get $parameters l]
                        dict set load mim [expr {[dict get $load mim] + [dict get $kit camimc] * $w * $l + \
                                                 [dict get $kit cpmimc] * 2 * ($w + $l)}]
                    }
                } else {
                    error "device \"[lindex $words 0]\" is a $model, which the estimate does not know"
                }
            }
            r {}
            default {
                error "cannot read the netlist line \"[join $words]\""
            }
        }
    }
    return $load
}

# Sum of W/L of the transistors whose gate is the given net and whose model matches kind, in a
# schematic subcircuit.
proc step_hand::strength {body gate_net {kind *}} {
    set total 0.0
    foreach words $body {
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words 2] eq $gate_net &&
                [string match $kind [lsearch -inline -regexp $words {^sky130_fd_pr__}]]} {
            set parameters [dict create]
            foreach word $words {
                if {[regexp {^([A-Za-z]+)=([-+0-9.eE]+)$} $word -> key value]} {
                    dict set parameters [string tolower $key] $value
                }
            }
            set total [expr {$total + [dict get $parameters w] / [dict get $parameters l]}]
        }
    }
    if {$total == 0} {
        error "no transistor has its gate on $gate_net"
    }
    return $total
}

# W/L of a switch and a starving device in series, each given as its own sum of W/L.
proc step_hand::series {switch starving} {
    foreach value [list $switch $starving] {
        if {![string is double -strict $value] || $value <= 0} {
            error "a strength must be a positive number, got \"$value\""
        }
    }
    return [expr {1.0 / (1.0 / $switch + 1.0 / $starving)}]
}

# The estimate of the mean trim step in ps: t_stage x C_unit x f / (m x C_stage). The loop locks the
# falling edge of a tap, which the second inverter of the delay cell starves, so C_stage is the tap's
# load and t_stage the time that the locked starving current takes to bring it from the supply to half
# of it; m is the strength of the stage's switches and starving fingers in series over that of the
# inverter's, because both stacks start their ramp with the switch far from fully on. f is the share of a unit that a bit
# gains when its switch closes, C_unit / (C_unit + C_off), with C_off the ground capacitance of bit 5's
# plates and switch drain per unit.
proc step_hand::estimate {t_stage c_unit c_off m c_stage} {
    foreach value [list $t_stage $c_unit $m $c_stage] {
        if {![string is double -strict $value] || $value <= 0} {
            error "every term of the estimate must be a positive number, got \"$value\""
        }
    }
    if {![string is double -strict $c_off] || $c_off < 0} {
        error "the off-state capacitance must be a number from 0 up, got \"$c_off\""
    }
    return [expr {$t_stage * $c_unit * $c_unit / ($c_unit + $c_off) / ($m * $c_stage)}]
}

# The simulated mean step against the estimate: "agree", or by how much it misses.
proc step_hand::agree {simulated estimate limit} {
    foreach value [list $simulated $estimate $limit] {
        if {![string is double -strict $value] || $value <= 0} {
            error "steps and limit must be positive numbers, got \"$value\""
        }
    }
    set off [expr {$simulated / $estimate - 1}]
    if {abs($off) <= $limit} {
        return agree
    }
    return [format "off by %+.1f %%" [expr {100 * $off}]]
}
