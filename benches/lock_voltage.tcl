namespace eval lock_voltage {
    variable target_ps 500.0
    variable columns 5
}

# Rows of {control drive_ps dut_ps vn_v bias_ua}, sorted by control voltage.
proc lock_voltage::read_curve {path} {
    variable columns
    if {![file readable $path]} {
        error "no delay curve at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "delay curve line \"$line\" does not hold $columns numbers"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "delay curve line \"$line\" does not hold $columns numbers"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "delay curve $path holds [llength $rows] points, at least 2 are needed"
    }
    return [lsort -real -index 0 $rows]
}

# The segment where the delay of column 2 (the cell under test) falls through the target, as
# {index control}. A curve that rises anywhere is not monotonic and gives no answer.
proc lock_voltage::segment {rows {column 2}} {
    variable target_ps
    set found {}
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set low [lindex $rows [expr {$i - 1}]]
        set high [lindex $rows $i]
        set v1 [lindex $low 0]
        set v2 [lindex $high 0]
        set d1 [lindex $low $column]
        set d2 [lindex $high $column]
        if {$v1 == $v2} {
            error "delay curve has two points at $v1 V"
        }
        if {$d2 > $d1} {
            error "delay rises from $d1 ps at $v1 V to $d2 ps at $v2 V"
        }
        if {$d1 >= $target_ps && $d2 < $target_ps && $found eq ""} {
            set found [list $i [expr {$v1 + ($v2 - $v1) * ($d1 - $target_ps) / ($d1 - $d2)}]]
        }
    }
    if {$found eq ""} {
        set v1 [lindex $rows 0 0]
        set v2 [lindex $rows end 0]
        error "delay never passes $target_ps ps between $v1 and $v2 V"
    }
    return $found
}

proc lock_voltage::crossing {rows {column 2}} {
    return [lindex [segment $rows $column] 1]
}

# Fall of the delay per mV of control voltage over the segment that holds the lock point.
proc lock_voltage::slope {rows {column 2}} {
    set i [lindex [segment $rows $column] 0]
    lassign [lindex $rows [expr {$i - 1}]] v1
    lassign [lindex $rows $i] v2
    set d1 [lindex $rows [expr {$i - 1}] $column]
    set d2 [lindex $rows $i $column]
    return [expr {($d1 - $d2) / (($v2 - $v1) * 1000.0)}]
}

# A column at a control voltage inside the curve, by linear interpolation.
proc lock_voltage::delay_at {rows control column} {
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set v1 [lindex $rows [expr {$i - 1}] 0]
        set v2 [lindex $rows $i 0]
        if {$control >= $v1 && $control <= $v2} {
            set d1 [lindex $rows [expr {$i - 1}] $column]
            set d2 [lindex $rows $i $column]
            return [expr {$d1 + ($d2 - $d1) * ($control - $v1) / ($v2 - $v1)}]
        }
    }
    error "control voltage $control V lies outside the delay curve"
}

# The lock point is taken on the falling edges, which the DLL locks; the rising curve gives the
# difference between the two edges at that point and the first cell's excess.
proc lock_voltage::report {rise_path fall_path} {
    set rise [read_curve $rise_path]
    set fall [read_curve $fall_path]
    set lock [crossing $fall]
    puts [format "vctrl_lock_v = %.4f" $lock]
    puts [format "vn_lock_v = %.4f" [delay_at $fall $lock 3]]
    puts [format "bias_lock_ua = %.2f" [delay_at $fall $lock 4]]
    puts [format "slope_ps_mv = %.3f" [slope $fall]]
    puts [format "edge_excess_ps = %.2f" [expr {[delay_at $rise $lock 2] - [delay_at $rise $lock 1]}]]
    puts [format "edge_excess_fall_ps = %.2f" [expr {[delay_at $fall $lock 2] - [delay_at $fall $lock 1]}]]
    puts [format "edge_skew_ps = %.2f" [expr {[delay_at $fall $lock 2] - [delay_at $rise $lock 2]}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        if {[llength $argv] == 2} {
            lock_voltage::report {*}$argv
        } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
            lock_voltage::report [file join $env(SIGNOFF_DIR) delay_curve.txt] [file join $env(SIGNOFF_DIR) fall_curve.txt]
        } else {
            error "usage: tclsh lock_voltage.tcl ?rising_curve falling_curve?, or set SIGNOFF_DIR"
        }
    } problem]} {
        puts stderr "lock_voltage: $problem"
        exit 1
    }
}
