namespace eval device_count {}

# Devices of the first subcircuit in an extracted netlist: every instance of a kit device, dummies
# included, or with kinds "transistors" only the nfets and pfets. Parasitic R and C lines are skipped;
# any other line stops the count.
proc device_count::count {path {kinds all}} {
    if {$kinds ni {all transistors}} {
        error "device kinds must be all or transistors, got \"$kinds\""
    }
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set inside 0
    set seen 0
    set devices 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$word eq ".subckt"} {
            if {$seen} {
                error "netlist $path holds more than one subcircuit (line $number)"
            }
            set inside 1
            set seen 1
        } elseif {$word eq ".ends"} {
            set inside 0
        } elseif {!$inside} {
            error "netlist $path has \"$line\" outside a subcircuit (line $number)"
        } elseif {[string index $word 0] eq "x"} {
            if {![regexp {\ssky130_fd_pr__(\S+)} $line -> model]} {
                error "netlist $path line $number is not a kit device: \"$line\""
            }
            if {$kinds eq "all" || [regexp {^[np]fet_} $model]} {
                incr devices
            }
        } elseif {[string index $word 0] ni {r c +}} {
            error "netlist $path line $number is not understood: \"$line\""
        }
    }
    if {!$seen} {
        error "netlist $path holds no subcircuit"
    }
    if {$inside} {
        error "netlist $path ends inside its subcircuit"
    }
    return $devices
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        set kinds all
        if {[lindex $argv 0] eq "-transistors"} {
            set kinds transistors
            set argv [lrange $argv 1 end]
        }
        if {[llength $argv] == 1} {
            set path [lindex $argv 0]
        } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_NETLIST)]} {
            set path $env(SIGNOFF_NETLIST)
        } else {
            error "usage: tclsh device_count.tcl ?-transistors? ?netlist?, or set SIGNOFF_NETLIST"
        }
        puts "count = [device_count::count $path $kinds]"
    } problem]} {
        puts stderr "device_count: $problem"
        exit 1
    }
}
