namespace eval tiles {
    # Name, Magic's transform word, matrix {a b c d} for x' = a x + b y, y' = c x + d y
    variable orientation {
        N  {{}  {1 0 0 1}}
        S  {180 {-1 0 0 -1}}
        E  {90  {0 1 -1 0}}
        W  {270 {0 -1 1 0}}
        FN {h   {-1 0 0 1}}
        FS {v   {1 0 0 -1}}
    }
}

proc tiles::transform_box {matrix dx dy box} {
    lassign $matrix a b c d
    lassign $box x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $dx}]
        lappend ys [expr {$c * $x + $d * $y + $dy}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Entries of {layer x1 y1 x2 y2} are ports, entries of {x1 y1 x2 y2} are plain boxes.
proc tiles::transform_ports {record matrix dx dy} {
    set result [dict create]
    dict for {key value} $record {
        if {[llength $value] == 5} {
            set box [transform_box $matrix $dx $dy [box_nm [lrange $value 1 end]]]
            dict set result $key [list [lindex $value 0] {*}[box_um $box]]
        } else {
            dict set result $key [box_um [transform_box $matrix $dx $dy [box_nm $value]]]
        }
    }
    return $result
}

proc tiles::place {instance cell x y {orient N}} {
    variable orientation
    variable current
    if {$current eq ""} {
        error "tiles::place: no cell is open; call tiles::new_cell first"
    }
    if {![dict exists $orientation $orient]} {
        error "tiles::place: orientation must be one of [join [dict keys $orientation] {, }], got \"$orient\""
    }
    check_grid "$instance x" $x
    check_grid "$instance y" $y
    set record [ports $cell]
    lassign [dict get $orientation $orient] word matrix

    set use [getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y] {*}$word]
    select cell $use
    identify $instance
    select clear

    set result [transform_ports $record $matrix [nm $x] [nm $y]]
    grow_extent [box_nm [dict get $result bbox]]
    return $result
}

proc tiles::label {port net} {
    if {[llength $port] == 5} {
        set layer [lindex $port 0]
        set box [lrange $port 1 end]
    } else {
        set layer metal1
        set box $port
    }
    check_box "label $net" $box
    # Magic attaches a label only to paint of the cell itself, not to a subcell's.
    paint_nm $layer {*}[box_nm $box]
    ::magic::label $net c $layer
    port make
}

# Labels each port {net layer box in nm} and records the cell's port dict, which it returns.
proc tiles::finish {name labels} {
    set result [dict create]
    foreach {net layer box} $labels {
        set port [port_um $layer $box]
        label $port $net
        dict set result $net $port
    }
    dict set result bbox [extent]
    ports $name $result
    return $result
}
