package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases operating_point]
set folder [file join $root build tests operating_point]

# Each deck makes a falling edge whose delay is a known function of vcontrol from behavioural sources,
# and finds its 500 ps point with the search that the benches include. Answers are worked by hand
# from each deck's title.

file delete -force $folder
file mkdir $folder
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1"
close $channel

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a deck in the run folder. Returns its Error lines and the figures it printed.
proc simulate {deck} {
    global folder
    set home [pwd]
    cd $folder
    try {
        set code [catch {exec ngspice -b $deck 2>@1} output]
    } finally {
        cd $home
    }
    set errors {}
    set figures [dict create]
    foreach line [split $output \n] {
        if {[string match Error:* $line]} {
            lappend errors $line
        } elseif {[regexp {^(search_ps|search_rounds|control_v) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    if {$code && ![llength $errors]} {
        lappend errors "Error: ngspice stopped on $deck:\n$output"
    }
    if {![llength $errors] && [dict size $figures] != 3} {
        error "$deck printed neither an Error line nor the three figures:\n$output"
    }
    return [dict create errors $errors figures $figures]
}

proc case {name} {
    simulate [file join $::cases $name.sp]
}

# Writes the linear deck with one line replaced, or taken out where the new line is empty.
proc variant {name old new} {
    global cases folder
    set lines [split [read_file [file join $cases linear.sp]] \n]
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        error "the linear deck has no line \"$old\""
    }
    set lines [expr {$new eq "" ? [lreplace $lines $index $index] : [lreplace $lines $index $index $new]}]
    write_file [file join $folder $name.sp] [join $lines \n]
    simulate [file join $folder $name.sp]
}

# ok where the run printed no Error line and landed within 0.2 ps, at the answer within the tolerance.
proc landed {result answer tolerance} {
    if {[llength [dict get $result errors]]} {
        return "failed: [join [dict get $result errors] {, }]"
    }
    set ps [dict get $result figures search_ps]
    set control [dict get $result figures control_v]
    if {abs($ps - 500) > 0.2} {
        return "landed at $ps ps"
    }
    if {abs($control - $answer) > $tolerance} {
        return "landed at $control V, not $answer V"
    }
    return ok
}

proc rounds {result} {
    dict get $result figures search_rounds
}

# Where the search stopped short of 0.2 ps, its figures and whether the run stands.
proc stop {result} {
    set figures [dict get $result figures]
    return [format "%.2f ps at %.4f V after %d rounds, %s" [dict get $figures search_ps] [dict get $figures control_v] \
        [dict get $figures search_rounds] [expr {[llength [dict get $result errors]] ? "void" : "stands"}]]
}

# The lines that the search printed itself, without those of ngspice.
proc errors {result} {
    join [lsearch -all -inline -glob [dict get $result errors] {Error: the operating point search *}] \n
}

# REACHABLE CURVES
# The linear curve gives 524 ps at the start. The first step at 1.5 ps per mV moves 16 mV, to 504.8 ps
# at 0.866 V, and the secant then reads the true 1.2 ps per mV and lands on 0.87 V.
set linear [case linear]
test linear {a linear curve lands on its 500 ps point} -body {
    landed $linear 0.87 0.00017
} -result ok

test linear_rounds {the linear curve takes the first step and one secant} -body {
    rounds $linear
} -result 3

test curved {a curved curve lands within 0.1 mV, 0.2 ps at its slope of 2 ps per mV} -body {
    landed [case curved] 0.9 0.0001
} -result ok

test two_cells {the delay is divided among the cells} -body {
    landed [case two_cells] 0.83 0.0002
} -result ok

test early_edge {an output edge before the input's counted edge is not taken} -body {
    landed [case early_edge] 0.87 0.00017
} -result ok

# WRONG SENSE
test rising {a delay that rises with the control fails at its first secant} -body {
    set result [case rising]
    list [rounds $result] [errors $result]
} -result {2 {Error: the operating point search stops where the delay per cell rose from 530 ps to 560 ps as the control went from 0.85 V to 0.87 V
Error: the operating point search landed at 560 ps per cell, 60 ps from 500 ps, with the control at 0.87 V after 2 rounds}}

# CONTROL RANGE
# Both curves move by the 40 mV limit from 0.85 V and meet the end of the range in the tenth round.
test above_supply {a 500 ps point above the supply fails at the supply} -body {
    stop [case above_supply]
} -result {650.00 ps at 1.2000 V after 10 rounds, void}

test below_range {a 500 ps point below 0.5 V fails at 0.5 V} -body {
    stop [case below_range]
} -result {475.00 ps at 0.5000 V after 10 rounds, void}

test supply_inside {0.9 ps off at a 1.1 V supply stands} -body {
    stop [case supply_end_inside]
} -result {500.90 ps at 1.1000 V after 8 rounds, stands}

test supply_outside {1.1 ps off at a 1.1 V supply fails} -body {
    stop [case supply_end_outside]
} -result {501.10 ps at 1.1000 V after 8 rounds, void}

test supply_message {the failure says where the range ended} -body {
    errors [case supply_end_outside]
} -result {Error: the operating point search stopped at the end of the control range, 1.1 V, with 501.1 ps per cell, 1.1 ps from 500 ps}

# ROUND LIMIT
# From 0.5 V at 1 ps per mV every step is held to 40 mV, so the twelfth and last round is at 0.94 V.
test rounds_exact {a 500 ps point reached in the last round lands} -body {
    stop [case rounds_exact]
} -result {500.00 ps at 0.9400 V after 12 rounds, stands}

test rounds_inside {0.8 ps off after the last round stands} -body {
    stop [case rounds_inside]
} -result {500.80 ps at 0.9400 V after 12 rounds, stands}

test rounds_outside {1.2 ps off after the last round fails} -body {
    stop [case rounds_outside]
} -result {501.20 ps at 0.9400 V after 12 rounds, void}

test rounds_message {the failure says how far the search landed} -body {
    errors [case rounds_outside]
} -result {Error: the operating point search landed at 501.2 ps per cell, 1.2 ps from 500 ps, with the control at 0.94 V after 12 rounds}

# FAILED MEASURES
test short_stop {an edge past the end of the transient fails} -body {
    set result [case short_stop]
    list [dict exists $result figures search_ps] [errors $result]
} -result {0 {Error: the operating point search found no falling edge of in and then out in round 1}}

test no_node {a node that is not in the deck fails} -body {
    errors [variant no_node {set search_to = out} {set search_to = nonode}]
} -result {Error: the operating point search found no falling edge of in and then nonode in round 1}

# MISSING AND GARBLED INPUTS
foreach {name line} {
    search_from {set search_from = in}
    search_to {set search_to = out}
    search_cells {set search_cells = 1}
    search_stop {set search_stop = 8n}
    search_step {set search_step = 2p}
    search_edge_count {set search_edge_count = 2}
    control {set control = 0.85}
    search_slope {set search_slope = 1.5}
} {
    test missing_$name "a deck without $name fails before it simulates" -body {
        set result [variant missing_$name $line ""]
        list [dict exists $result figures search_rounds] [errors $result]
    } -match glob -result [list 0 "Error: the operating point search needs $name,*"]
}

test garbled_cells {a number that is not one fails} -body {
    errors [variant garbled_cells {set search_cells = 1} {set search_cells = one}]
} -result {Error: the operating point search takes positive numbers only, not one}

test zero_cells {zero cells fails} -body {
    errors [variant zero_cells {set search_cells = 1} {set search_cells = 0}]
} -result {Error: the operating point search takes positive numbers only, not 0}

test negative_slope {a negative first slope fails} -body {
    errors [variant negative_slope {set search_slope = 1.5} {set search_slope = -1.5}]
} -result {Error: the operating point search takes positive numbers only, not -1.5}

test fraction_edge {a falling edge count that is not whole fails} -body {
    errors [variant fraction_edge {set search_edge_count = 2} {set search_edge_count = 1.5}]
} -result {Error: the operating point search needs a whole number for search_edge_count, not 1.5}

# NOISE
# A ripple of 0.9 ps every 0.1 mV stands in for the edge noise of a bench. On this curve a step under
# 1 mV sees the delay rise, and the search keeps its last rate there instead of stopping.
set noise [case noise]
test noise_lands {a curve with ripple under 1 ps lands within 1 ps of 500 ps} -body {
    if {[llength [dict get $noise errors]]} {
        return "failed: [join [dict get $noise errors] {, }]"
    }
    expr {abs([dict get $noise figures search_ps] - 500) <= 1 ? "ok" : "landed at [dict get $noise figures search_ps] ps"}
} -result ok

cleanupTests
