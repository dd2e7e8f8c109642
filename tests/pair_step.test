package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build tests pair_step]

# The pair bench is run at tt on the extracted cells as written, and again with a tenth of its time
# step. The edge differences it reports must agree within 0.02 ps, well under the 0.2 ps offset row.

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

# Returns the deck with its step divided by ten, and the step as written.
proc tenth_step {deck} {
    set lines [split $deck \n]
    set found [lsearch -all -regexp $lines {^set step = }]
    if {[llength $found] != 1} {
        error "the pair bench must set its step once, found [llength $found] lines"
    }
    set index [lindex $found 0]
    if {![regexp {^set step = ([0-9.]+)p$} [lindex $lines $index] -> step]} {
        error "cannot read the step from \"[lindex $lines $index]\""
    }
    set fine [format %gp [expr {$step / 10.0}]]
    return [list [join [lreplace $lines $index $index "set step = $fine"] \n] ${step}p $fine]
}

# Figures of one bench from the line signoff sim prints for a corner: "pair tt: key=value, ...".
proc sim_figures {config bench} {
    global root
    set home [pwd]
    cd $root
    try {
        set failed [catch {exec signoff sim $config $bench --corner tt 2>@1} output]
    } finally {
        cd $home
    }
    if {$failed} {
        error "signoff sim $bench failed:\n$output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp "^$bench tt: (.*)$" $line -> list]} {
            foreach pair [split $list ,] {
                if {[regexp {^\s*([a-z_]+)=([-+0-9.eE]+)(\.\.[-+0-9.eE]+)?\s*$} $pair -> key value]} {
                    dict set figures $key $value
                }
            }
        }
    }
    if {![dict size $figures]} {
        error "signoff sim $bench printed no figures:\n$output"
    }
    return $figures
}

proc figure {figures key} {
    if {![dict exists $figures $key]} {
        error "no $key among [dict keys $figures]"
    }
    return [dict get $figures $key]
}

# THE STEP READER
test step_read {the step is read from the deck and divided by ten} -body {
    lrange [tenth_step "title\nset step = 5p\n.endc"] 1 2
} -result {5p 0.5p}

test step_twice {a deck that sets its step twice is refused} -body {
    tenth_step "set step = 5p\nset step = 1p"
} -returnCodes error -result {the pair bench must set its step once, found 2 lines}

test step_missing {a deck without a step is refused} -body {
    tenth_step "tran 5p 3n"
} -returnCodes error -result {the pair bench must set its step once, found 0 lines}

test step_garbled {a step in other units is refused} -body {
    tenth_step "set step = 5n"
} -returnCodes error -result {cannot read the step from "set step = 5n"}

# TWO RUNS
file delete -force $folder
file mkdir $folder
lassign [tenth_step [read_file [file join $root benches pair.sp]]] fine_deck step fine_step
# The fine deck includes the operating point search from its own folder.
file copy [file join $root benches operating_point.ctl] $folder
write_file [file join $folder fine.sp] $fine_deck
write_file [file join $folder step.toml] [format {include = "signoff/tiles.limits.toml"
name = "pair_step"

[library]
cells = ["delay_cell", "line_bias", "inverter_pair"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[cell]]
name = "delay_cell"
parasitics = "rc"

[[cell]]
name = "line_bias"
parasitics = "rc"

[[cell]]
name = "inverter_pair"
parasitics = "rc"

[[bench]]
name = "pair"
deck = "benches/pair.sp"

[[bench]]
name = "fine"
deck = "%s"
} [file join build tests pair_step fine.sp]]

set runs {}
if {[catch {
    exec make -C $root --no-print-directory build/gds/delay_cell.gds build/gds/line_bias.gds build/gds/inverter_pair.gds
    set config [file join build tests pair_step step.toml]
    set runs [list [sim_figures $config pair] [sim_figures $config fine]]
} problem]} {
    set runs [list error $problem]
}

proc agree {key} {
    global runs
    if {[lindex $runs 0] eq "error"} {
        error [lindex $runs 1]
    }
    lassign $runs coarse fine
    set difference [expr {abs([figure $coarse $key] - [figure $fine $key])}]
    return [expr {$difference <= 0.02 ? "agree" : "differ by $difference ps"}]
}

test step_skew {the rising edge difference agrees with a tenth of the step} -body {
    agree skew_ps
} -result agree

test step_fall_skew {the falling edge difference agrees with a tenth of the step} -body {
    agree fall_skew_ps
} -result agree

test step_offset {the offset agrees with a tenth of the step} -body {
    agree offset_ps
} -result agree

cleanupTests
