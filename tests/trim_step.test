package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches step_hand.tcl]
set cases [file join $root tests cases step_hand]
set folder [file join $root build tests trim_step]
set pdk [file join $env(PDK_ROOT) sky130A]

# The trim bench is run at tt on the extracted cells for codes 0, 31, 32, 62 and 63, once as written
# and once with a tenth of its time step. The steps at the carry into bit 5 and at bit 0 must agree
# within 0.1 ps, and the mean step from code 0 to 63 must lie within 25 % of the estimate from the
# drawn areas, the kit, the extracted node capacitance and the tap's fall time that the run prints.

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

proc rounded {load} {
    dict map {key value} $load {format %.3f $value}
}

# KIT VALUES
test kit_values {the oxide, overlap, junction and MIM values of the kit are read} -body {
    set kit [step_hand::kit $pdk]
    list [format %.2f [dict get $kit camimc]] [format %.2f [dict get $kit cpmimc]] \
         [format %.3f [dict get $kit nfet cox]] [format %.4f [dict get $kit pfet cj]]
} -result {2.00 0.19 8.325 0.7682}

test kit_missing {a kit file without the value stops} -body {
    step_hand::kit_value [file join $cases no_toxe.spice] toxe
} -returnCodes error -match glob -result {no toxe in *no_toxe.spice}

test kit_garbled {a garbled kit value stops} -body {
    step_hand::kit_value [file join $cases bad_toxe.spice] toxe
} -returnCodes error -match glob -result {toxe in *bad_toxe.spice is not a number: "4.1.2e-9"}

test kit_no_file {a missing kit file stops} -body {
    step_hand::kit_value [file join $cases none.spice] toxe
} -returnCodes error -match glob -result {no kit file at *none.spice}

# NODE LOAD
set kit [step_hand::kit $pdk]

test load_parts {the load of a net adds wiring, gate, junction and MIM, its pieces included} -body {
    rounded [step_hand::node_load [step_hand::subcircuit [file join $cases small.spice] small] mid $kit]
} -result {wiring 3.750 gate 3.533 junction 3.439 mim 2.760}

test load_skip {wiring to a skipped net is left out} -body {
    dict get [rounded [step_hand::node_load [step_hand::subcircuit [file join $cases small.spice] small] mid $kit node]] wiring
} -result 1.750

test load_other_net {a net with no devices has only its wiring} -body {
    rounded [step_hand::node_load [step_hand::subcircuit [file join $cases small.spice] small] out $kit]
} -result {wiring 9.250 gate 0.000 junction 1.354 mim 0.000}

test load_odd_line {a line that is neither device nor parasitic stops} -body {
    step_hand::node_load [step_hand::subcircuit [file join $cases odd_line.spice] odd] a $kit
} -returnCodes error -result {cannot read the netlist line "V0 a b 1"}

test load_other_device {a device the estimate does not know stops} -body {
    step_hand::node_load [step_hand::subcircuit [file join $cases other_device.spice] other] a $kit
} -returnCodes error -result {device "X0" is a sky130_fd_pr__res_xhigh_po, which the estimate does not know}

test load_no_subcircuit {a netlist without the subcircuit stops} -body {
    step_hand::subcircuit [file join $cases small.spice] large
} -returnCodes error -match glob -result {no subcircuit large in *small.spice}

test capacitance_garbled {a garbled capacitance stops} -body {
    step_hand::femtofarads 1.5ff
} -returnCodes error -result {cannot read the capacitance "1.5ff"}

# ESTIMATE AND AGREEMENT
test series_value {a switch of W/L 100 in series with a starving device of 25 gives 20} -body {
    format %.4f [step_hand::series 100 25]
} -result 20.0000

test series_order {the series strength is the same in both orders} -body {
    expr {[step_hand::series 30 17.5] == [step_hand::series 17.5 30]}
} -result 1

test series_zero {a strength of 0 stops} -body {
    step_hand::series 0 25
} -returnCodes error -result {a strength must be a positive number, got "0"}

test strength_kind {only the nfets on a gate count when the kind says so} -body {
    set body {{XP out g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2} {XN out g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1}}
    list [step_hand::strength $body g] [step_hand::strength $body g *nfet*]
} -result {6.0 2.0}

test strength_kind_none {a kind that matches no device on the gate stops} -body {
    step_hand::strength {{XP out g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2}} g *nfet*
} -returnCodes error -result {no transistor has its gate on g}

test estimate_value {the estimate follows t_stage x C_unit x f / (m x C_stage)} -body {
    format %.4f [step_hand::estimate 500 2.76 1.0 5 112]
} -result [format %.4f [expr {500 * 2.76 * 2.76 / 3.76 / (5 * 112)}]]

test estimate_zero_ratio {a mirror ratio of zero stops} -body {
    step_hand::estimate 500 2.76 1.0 0 112
} -returnCodes error -result {every term of the estimate must be a positive number, got "0"}

test estimate_negative_off {a negative off-state capacitance stops} -body {
    step_hand::estimate 500 2.76 -0.1 5 112
} -returnCodes error -result {the off-state capacitance must be a number from 0 up, got "-0.1"}

test agree_inside {24.9 % above the estimate agrees} -body {
    step_hand::agree 1.249 1.0 0.25
} -result agree

test agree_above {25.1 % above the estimate misses} -body {
    step_hand::agree 1.251 1.0 0.25
} -result {off by +25.1 %}

test agree_below {25.1 % below the estimate misses} -body {
    step_hand::agree 0.749 1.0 0.25
} -result {off by -25.1 %}

test agree_garbled {a garbled step stops} -body {
    step_hand::agree x 1.0 0.25
} -returnCodes error -result {steps and limit must be positive numbers, got "x"}

# Returns the deck with the given codes, and with its step divided by ten if fine is true. Given a
# control voltage, the deck takes it instead of searching for the 500 ps point.
proc short_deck {deck codes fine {control ""}} {
    set lines [split $deck \n]
    set steps [lsearch -all -regexp $lines {^set step = }]
    set loops [lsearch -all -regexp $lines {^foreach code }]
    if {[llength $steps] != 1 || [llength $loops] != 1} {
        error "the trim bench must set its step once and loop over codes once"
    }
    set step_line [lindex $lines [lindex $steps 0]]
    if {![regexp {^set step = ([0-9.]+)p$} $step_line -> step]} {
        error "cannot read the step from \"$step_line\""
    }
    if {$fine} {
        lset lines [lindex $steps 0] "set step = [format %gp [expr {$step / 10.0}]]"
    }
    lset lines [lindex $loops 0] "foreach code $codes"
    if {$control ne ""} {
        set first [lsearch -regexp $lines {^set (search_[a-z_]+|control) = }]
        set last [lsearch -exact $lines {.include operating_point.ctl}]
        if {$first < 0 || $last < $first} {
            error "the trim bench has no search for its operating point to replace"
        }
        set lines [lreplace $lines $first $last "set control = $control" {alter vcontrol dc = $control}]
    }
    return [join $lines \n]
}

test deck_short {the short deck takes the codes and a tenth of the step} -body {
    short_deck "set step = 20p\nforeach code 0 1 2\nend" {0 63} 1
} -result "set step = 2p\nforeach code 0 63\nend"

test deck_control {a given control voltage replaces the search} -body {
    short_deck "set step = 20p\nset search_from = in\nset control = 0.85\nset search_slope = 1.5\n.include operating_point.ctl\nforeach code 0 1" {0} 0 0.861
} -result "set step = 20p\nset control = 0.861\nalter vcontrol dc = \$control\nforeach code 0"

test deck_no_search {a bench without the search cannot take a control voltage} -body {
    short_deck "set step = 20p\nforeach code 0 1" {0} 0 0.861
} -returnCodes error -result {the trim bench has no search for its operating point to replace}

test deck_two_loops {a bench with two code loops is refused} -body {
    short_deck "set step = 20p\nforeach code 0\nforeach code 1" {0} 0
} -returnCodes error -result {the trim bench must set its step once and loop over codes once}

# TWO RUNS
file delete -force $folder
file mkdir $folder
set deck [read_file [file join $root benches trim.sp]]
# The coarse deck includes the operating point search from its own folder.
file copy [file join $root benches operating_point.ctl] $folder
set codes {0 31 32 62 63}
set config [file join build tests trim_step step.toml]
write_file [file join $root $config] [format {include = "signoff/tiles.limits.toml"
name = "trim_step"

[library]
cells = ["delay_cell", "line_bias", "inverter_pair", "trim_array", "trimmed_stage"]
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

[[cell]]
name = "trim_array"
parasitics = "rc"

[[cell]]
name = "trimmed_stage"
parasitics = "rc"

[[bench]]
name = "coarse"
deck = "%s"

[[bench]]
name = "fine"
deck = "%s"
} [file join build tests trim_step coarse.sp] [file join build tests trim_step fine.sp]]

# Delays by code from the curve one run left.
proc curve {bench} {
    global root
    set path [file join $root build signoff trim_step.sim.$bench spec $bench tt trim_curve.txt]
    set delays [dict create]
    foreach line [split [string trim [read_file $path]] \n] {
        if {![regexp {^(\d+) ([-+0-9.eE]+)$} $line -> code delay]} {
            error "cannot read \"$line\" in $path"
        }
        dict set delays $code $delay
    }
    return $delays
}

proc simulate {bench} {
    global root config
    set home [pwd]
    cd $root
    try {
        if {[catch {exec signoff sim $config $bench --corner tt 2>@1} output]} {
            error "signoff sim $bench failed:\n$output"
        }
    } finally {
        cd $home
    }
    return $output
}

# The fine run takes the control voltage that the coarse run found, so that both measure one point.
set runs {}
if {[catch {
    exec make -C $root --no-print-directory build/gds/delay_cell.gds build/gds/line_bias.gds \
        build/gds/inverter_pair.gds build/gds/trim_array.gds build/gds/trimmed_stage.gds
    write_file [file join $folder coarse.sp] [short_deck $deck $codes 0]
    write_file [file join $folder fine.sp] [short_deck $deck $codes 0]
    set output [simulate coarse]
    if {![regexp {control_v=([0-9.]+)} $output -> control]} {
        error "the coarse run printed no control voltage:\n$output"
    }
    if {![regexp {tap_fall_ps=([0-9.]+)} $output -> tap_fall]} {
        error "the coarse run printed no fall time of the tap:\n$output"
    }
    write_file [file join $folder fine.sp] [short_deck $deck $codes 1 $control]
    simulate fine
    set runs [list [curve coarse] [curve fine]]
} problem]} {
    set runs [list error $problem]
}

proc step_of {delays low high} {
    expr {[dict get $delays $high] - [dict get $delays $low]}
}

proc tenth {low high} {
    global runs
    if {[lindex $runs 0] eq "error"} {
        error [lindex $runs 1]
    }
    lassign $runs coarse fine
    set difference [expr {abs([step_of $coarse $low $high] - [step_of $fine $low $high])}]
    return [expr {$difference < 0.1 ? "agree" : "differ by $difference ps"}]
}

test tenth_carry {the step from 31 to 32 agrees with a tenth of the time step} -body {
    tenth 31 32
} -result agree

test tenth_bit_zero {the step from 62 to 63 agrees with a tenth of the time step} -body {
    tenth 62 63
} -result agree

# THE ESTIMATE AT TT
test hand_check {the mean step at tt lies within 25 % of the estimate} -body {
    if {[lindex $runs 0] eq "error"} {
        error [lindex $runs 1]
    }
    set netlist [file join $root build signoff trim_step.sim.coarse spec coarse tt cells.spice]
    set cell [step_hand::subcircuit $netlist delay_cell]
    set pair [step_hand::subcircuit $netlist inverter_pair]
    set c_stage 0.0
    foreach {body net} [list $cell out $cell in $pair inA] {
        set c_stage [expr {$c_stage + [tcl::mathop::+ {*}[dict values [step_hand::node_load $body $net $kit]]]}]
    }
    set array [step_hand::node_load [step_hand::subcircuit $netlist trimmed_stage] xtrim_b5 $kit x]
    set c_unit [expr {[dict get $array mim] / 32}]
    set c_off [expr {([dict get $array wiring] + [dict get $array junction]) / 32}]
    set stage [step_hand::subcircuit [file join $root cells trimmed_stage.spice] trimmed_stage]
    set line [step_hand::subcircuit [file join $root cells delay_cell.spice] delay_cell]
    set m [expr {[step_hand::series [step_hand::strength $stage in *nfet*] [step_hand::strength $stage vn]] / \
                 [step_hand::series [step_hand::strength $line mid *nfet*] [expr {[step_hand::strength $line vn] / 2}]]}]
    set t_stage [expr {$tap_fall * 5.0 / 6.0}]
    set estimate [step_hand::estimate $t_stage $c_unit $c_off $m $c_stage]
    set simulated [expr {[step_of [lindex $runs 0] 0 63] / 63}]
    step_hand::agree $simulated $estimate 0.25
} -result agree

cleanupTests
