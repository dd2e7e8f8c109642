namespace eval tiles {
    variable home [file dirname [file normalize [info script]]]
    variable current {}
    variable extent
    variable port_record
    array set extent {}
    array set port_record {}
}

foreach part {check mos ring place route mim delay_cell} {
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

proc tiles::new_cell {name} {
    variable current
    variable extent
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

# Builders call this to put back the cell that the caller was editing.
proc tiles::resume_cell {name} {
    variable current
    if {$name ne ""} {
        load $name
    }
    set current $name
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
