namespace eval tiles {
    variable home [file dirname [file normalize [info script]]]
    variable current {}
    variable callers {}
    variable created {}
    variable extent
    variable port_record
    array set extent {}
    array set port_record {}
}

foreach part {check mos strip resistor ring place route mim delay_cell line_bias inverter_pair trim_array trimmed_stage} {
    source [file join $tiles::home $part.tcl]
}

# UNITS

proc tiles::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc tiles::um {nm} {
    return [expr {$nm / 1000.0}]
}

proc tiles::rule_nm {key} {
    variable rule
    return [nm $rule($key)]
}

# Diffusion beyond the first or last contact of a strip, in nm.
proc tiles::strip_end_margin {} {
    set reach [expr {[rule_nm diff.extension] - [rule_nm licon.size] - [rule_nm licon.gate_space]}]
    return [expr {max([rule_nm licon.diff_enclosure], $reach)}]
}

# The centre of a gate contact placed under the drain column of a strip, in nm from the strip's edge:
# the poly contact clears the diffusion, and its li and via1 pad clear the drain column's li and stripe.
proc tiles::gate_row {type stripe_bottom} {
    variable device
    set half_cut [half_down [rule_nm licon.size]]
    set pad_long [half_down [expr {[rule_nm via1.size] + 2 * [rule_nm via1.met1_enclosure_end]}]]
    return [expr {-max([rule_nm [dict get $device $type pc_space]] + $half_cut, \
                       $half_cut + [rule_nm li.space] + [rule_nm li.enclosure_end] - [rule_nm licon.diff_enclosure_end], \
                       $pad_long + [rule_nm met1.space] - $stripe_bottom)}]
}

# The edge of a placed guard ring's side that faces its content, in nm.
proc tiles::ring_inner {ring side} {
    lassign [box_nm [lrange [dict get $ring $side] 1 end]] x1 y1 x2 y2
    return [dict get [dict create bottom $y2 top $y1 left $x2 right $x1] $side]
}

# Half of a length in nm, rounded down or up to the grid.
proc tiles::half_down {length} {
    set step [rule_nm grid]
    return [expr {$length / (2 * $step) * $step}]
}

proc tiles::half_up {length} {
    set step [rule_nm grid]
    return [expr {-((-$length) / (2 * $step)) * $step}]
}

proc tiles::box_um {box} {
    return [lmap value $box {um $value}]
}

proc tiles::box_nm {box} {
    return [lmap value $box {nm $value}]
}

proc tiles::port_um {layer box} {
    return [list $layer {*}[box_um $box]]
}

# CELLS

# Cells whose drawing is under way, outermost first, ending with the current cell.
proc tiles::open_cells {} {
    variable callers
    variable current
    set open {}
    foreach cell [concat $callers [list $current]] {
        if {$cell ne "" && $cell ne [lindex $open end]} {
            lappend open $cell
        }
    }
    return $open
}

proc tiles::new_cell {name} {
    variable current
    variable extent
    variable callers
    variable created
    check_cell $name [open_cells]
    if {[llength $callers] && $name ni $created} {
        lappend created $name
    }
    load $name
    select clear
    box values -1000000 -1000000 1000000 1000000
    select area
    delete
    select clear
    set current $name
    set extent($name) {}
    return $name
}

# Puts back the cell that a builder's caller was editing.
proc tiles::resume_cell {name} {
    variable current
    if {$name ne ""} {
        load $name
    }
    set current $name
}

# Magic keeps a cell that another cell still uses, so each round deletes the cells that nothing uses.
proc tiles::delete_cells {cells} {
    variable extent
    variable port_record
    while {[llength $cells]} {
        set used {}
        foreach cell $cells {
            if {[llength [cellname list parents $cell]]} {
                lappend used $cell
            } else {
                cellname delete $cell -noprompt
                unset -nocomplain extent($cell) port_record($cell)
            }
        }
        if {[llength $used] == [llength $cells]} {
            return
        }
        set cells $used
    }
}

# Builders run their body through this. On an error it deletes the cells that new_cell opened since
# the start and raises the same error again.
proc tiles::build {name body} {
    variable current
    variable callers
    variable created

    check_cell $name [open_cells]
    set caller $current
    set mark [llength $created]
    lappend callers $caller
    set code [catch {uplevel 1 $body} result options]
    set callers [lrange $callers 0 end-1]

    if {$code == 1} {
        delete_cells [lrange $created $mark end]
        set created [lrange $created 0 [expr {$mark - 1}]]
    } elseif {![llength $callers]} {
        set created {}
    }
    resume_cell $caller

    # A return in the body returns from the builder.
    if {$code == 2} {
        dict incr options -level
    }
    return -options $options $result
}

proc tiles::grow_extent {box} {
    variable current
    variable extent
    if {$extent($current) eq ""} {
        set extent($current) $box
        return
    }
    lassign $extent($current) x1 y1 x2 y2
    lassign $box a1 b1 a2 b2
    set extent($current) [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] \
                               [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
}

# The drawn extent of the current cell in um; implants that Magic adds in GDS reach past it.
proc tiles::extent {} {
    variable current
    variable extent
    return [box_um $extent($current)]
}

proc tiles::ports {cell args} {
    variable port_record
    if {[llength $args] == 1} {
        set port_record($cell) [lindex $args 0]
    } elseif {[llength $args] > 1} {
        error "usage: tiles::ports cell ?portdict?"
    }
    if {![info exists port_record($cell)]} {
        error "no ports are recorded for cell \"$cell\""
    }
    return $port_record($cell)
}

# DRAWING

proc tiles::paint_nm {layer x1 y1 x2 y2} {
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "empty $layer box {$x1 $y1 $x2 $y2} nm"
    }
    set step [rule_nm grid]
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % $step != 0} {
            error "$layer box {$x1 $y1 $x2 $y2} nm is off the $step nm grid"
        }
    }
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum [um $value]}]
    paint $layer
    grow_extent [list $x1 $y1 $x2 $y2]
}

proc tiles::rect {layer x1 y1 x2 y2} {
    check_box "$layer rectangle" [list $x1 $y1 $x2 $y2]
    paint_nm $layer [nm $x1] [nm $y1] [nm $x2] [nm $y2]
}

# OUTPUT

proc tiles::descendants {cell} {
    set found [list $cell]
    foreach child [cellname list children $cell] {
        foreach name [descendants $child] {
            if {$name ni $found} {
                lappend found $name
            }
        }
    }
    return $found
}

proc tiles::write {cell gds_folder mag_folder} {
    variable current
    file mkdir $gds_folder $mag_folder
    load $cell
    # Magic reports a failed write without raising an error, so look for the file.
    set gds [file join [file normalize $gds_folder] $cell.gds]
    file delete $gds
    gds write $gds
    if {![file exists $gds]} {
        error "Magic wrote no $gds"
    }
    # Saving from inside the folder keeps paths out of the use lines.
    set home [pwd]
    cd $mag_folder
    try {
        foreach name [lreverse [descendants $cell]] {
            load $name
            save $name
        }
    } finally {
        cd $home
    }
    load $cell
    set current $cell
}

package provide tiles 0.1
