package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] magic.tcl]
source [file join $root tiles check.tcl]
source [file join $root tiles resistor.tcl]
source [file join $root tiles line_bias.tcl]

proc check {args} {
    tiles::check_line_bias [dict merge $::tiles::line_bias_defaults $args]
}

# DEFAULT SIZES
test bias_sizes_pass {the sizes of the schematic pass} -body {
    check
} -result {}

# DEVICES
test in_length_below {an input nfet L under 0.15 um stops} -body {
    check -in_l 0.145
} -returnCodes error -result {in: nfet_01v8_lvt needs L of at least 0.15 um, got 0.145}

test warm_width_below {a second input W under 0.42 um stops} -body {
    check -warm_w 0.415
} -returnCodes error -result {warm: nfet_01v8_lvt needs W of at least 0.42 um per finger, got 0.415}

test mirror_length_below {a mirror pfet L under 0.35 um stops} -body {
    check -mirror_l 0.345
} -returnCodes error -result {mirror: pfet_01v8_lvt needs L of at least 0.35 um, got 0.345}

test out_width_text {a garbled output diode W stops} -body {
    check -out_w 2um
} -returnCodes error -result {out: W must be a number in um, got "2um"}

# MIRROR RATIO
test ratio_zero {a mirror ratio of 0 stops} -body {
    check -mirror_ratio 0
} -returnCodes error -result {mirror ratio must be a whole number from 1 to 8, got "0"}

test ratio_over {a mirror ratio of 9 stops} -body {
    check -mirror_ratio 9
} -returnCodes error -result {mirror ratio must be a whole number from 1 to 8, got "9"}

test ratio_fraction {a fractional mirror ratio stops} -body {
    check -mirror_ratio 1.5
} -returnCodes error -result {mirror ratio must be a whole number from 1 to 8, got "1.5"}

test ratio_limits {mirror ratios of 1 and 8 pass} -body {
    check -mirror_ratio 1
    check -mirror_ratio 8
} -result {}

# RESISTOR
test res_length_below {a resistor L under 0.51 um stops} -body {
    check -res_l 0.505
} -returnCodes error -result {res_high_po_0p35 needs L of at least 0.51 um, got 0.505}

test res_length_at {a resistor L of 0.51 um passes} -body {
    check -res_l 0.51
} -result {}

test res_length_off_grid {a resistor L off the 5 nm grid stops} -body {
    check -res_l 1.002
} -returnCodes error -result {resistor L of 1.002 um is off the 5 nm grid}

# DRAWING
magic_runs {
    bias {
        set before [cellname list allcells]
        attempt drawn {tiles::line_bias bias_drawn}
        attempt short {tiles::line_bias bias_short -res_l 0.505}
        attempt shortest {tiles::line_bias bias_shortest -res_l 0.51}
        set added [lmap cell [cellname list allcells] {expr {$cell in $before ? [continue] : $cell}}]
        report added [lsort $added]
    }
}

test bias_draws {the default line bias draws} -body {
    lassign [reported bias drawn] code message
    list $code [expr {"bias_drawn" in [reported bias added]}]
} -result {0 1}

test bias_shortest_draws {the line bias with the shortest resistor draws} -body {
    lassign [reported bias shortest] code message
    list $code [expr {"bias_shortest" in [reported bias added]}]
} -result {0 1}

test bias_short_refused {a resistor under the least L stops the drawing and leaves no cell} -body {
    lassign [reported bias short] code message
    list $code $message [lsearch -all -inline -regexp [reported bias added] {^bias_short(_|$)}]
} -result {1 {res_high_po_0p35 needs L of at least 0.51 um, got 0.505} {}}

cleanupTests
