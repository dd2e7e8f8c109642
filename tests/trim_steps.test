package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches trim_steps.tcl]
set cases [file join $root tests cases trim_steps]
set folder [file join $root build tests trim_steps]
file delete -force $folder
file mkdir $folder

# CURVES

proc codes {count} {
    set codes {}
    for {set code 0} {$code < $count} {incr code} {
        lappend codes $code
    }
    return $codes
}

proc linear {base step {count 64}} {
    set delays {}
    for {set code 0} {$code < $count} {incr code} {
        lappend delays [expr {$base + $step * $code}]
    }
    return $delays
}

# A curve from its first delay and a list of steps.
proc stepped {base steps} {
    set delays [list $base]
    foreach step $steps {
        lappend delays [expr {[lindex $delays end] + $step}]
    }
    return $delays
}

# Steps of one size, with some replaced, as {code step ...}.
proc steps {size changes {count 64}} {
    set steps [lrepeat [expr {$count - 1}] $size]
    foreach {code step} $changes {
        lset steps $code $step
    }
    return $steps
}

# Writes delays (indexed by code) as the bench would, in the given code order and number format.
proc write_curve {name delays {order {}} {format %.6f}} {
    if {$order eq ""} {
        set order [codes [llength $delays]]
    }
    set path [file join $::folder $name.txt]
    set channel [open $path w]
    foreach code $order {
        puts $channel "$code [format $format [lindex $delays $code]]"
    }
    close $channel
    return $path
}

proc case_file {name} {
    return [file join $::cases $name.txt]
}

proc summary {path} {
    return [trim_steps::summary [trim_steps::read_curve $path]]
}

proc figure {path name} {
    return [dict get [trim_steps::figures [trim_steps::read_curve $path]] $name]
}

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Runs the script without arguments, as signoff does, with SIGNOFF_DIR set to the run folder.
proc run_in {run_folder} {
    global env
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $run_folder
    try {
        return [run_script]
    } finally {
        unset env(SIGNOFF_DIR)
        array set env $saved
    }
}

# Runs the script as a program and returns its exit code, its output and its messages.
proc run_script {args} {
    global root folder
    set output [file join $folder run.out]
    set messages [file join $folder run.err]
    set status 0
    set script [file join $root benches trim_steps.tcl]
    if {[catch {exec tclsh $script {*}$args >$output 2>$messages} problem options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error $problem
        }
    }
    set result [list $status]
    foreach path [list $output $messages] {
        set channel [open $path]
        lappend result [string trimright [read $channel]]
        close $channel
    }
    return $result
}

set linear_summary "step_min_ps = 1.800
step_max_ps = 1.800
step_mean_ps = 1.800
step_carry_ps = 1.800
range_down_ps = 57.600
range_up_ps = 55.800
range_ps = 55.800
step_min_code = 0"

# FIGURES

test trim-1 {a linear curve has equal steps and a lower range upward} {
    summary [write_curve linear [linear 300 1.8]]
} $linear_summary

test trim-2 {the figures of a linear curve match their formulas} {
    set path [write_curve linear [linear 300 1.8]]
    list [near [figure $path step_min_ps] 1.8] [near [figure $path range_down_ps] 57.6] \
        [near [figure $path range_up_ps] 55.8] [near [figure $path step_carry_ps] 1.8]
} {1 1 1 1}

test trim-3 {smallest step early, largest late, lower range downward} {
    summary [write_curve early_small [stepped 300 [steps 2.0 {3 1.2 50 3.5}]]]
} "step_min_ps = 1.200
step_max_ps = 3.500
step_mean_ps = 2.011
step_carry_ps = 2.000
range_down_ps = 63.200
range_up_ps = 63.500
range_ps = 63.200
step_min_code = 3"

test trim-4 {largest step early, smallest late, lower range upward} {
    summary [write_curve late_small [stepped 300 [steps 2.0 {3 3.5 50 1.2}]]]
} "step_min_ps = 1.200
step_max_ps = 3.500
step_mean_ps = 2.011
step_carry_ps = 2.000
range_down_ps = 65.500
range_up_ps = 61.200
range_ps = 61.200
step_min_code = 50"

# A bit 5 short of one unit weighs 31 units, as much as bits 0 to 4 together.
test trim-5 {a carry step lost to a missing unit of the top bit is the smallest, at code 31} {
    set delays {}
    for {set code 0} {$code < 64} {incr code} {
        lappend delays [expr {300 + 1.8 * ($code - ($code >= 32))}]
    }
    summary [write_curve missing_unit $delays]
} "step_min_ps = 0.000
step_max_ps = 1.800
step_mean_ps = 1.771
step_carry_ps = 0.000
range_down_ps = 55.800
range_up_ps = 55.800
range_ps = 55.800
step_min_code = 31"

test trim-6 {a carry step of 0.02 ps is found as the smallest} {
    set path [write_curve small_carry [stepped 300 [steps 6.5 {31 0.02}]]]
    list [near [figure $path step_min_ps] 0.02 1e-6] [figure $path step_min_code] \
        [near [figure $path step_carry_ps] 0.02 1e-6]
} {1 31 1}

test trim-7 {of two equal smallest steps the lower code is named} {
    figure [write_curve two_flat [stepped 300 [steps 1.8 {47 0.0 31 0.0}]]] step_min_code
} 31

test trim-8 {a falling step is printed negative and the curve is still measured} {
    lrange [split [summary [write_curve falling [stepped 300 [steps 1.8 {20 -0.7}]]]] \n] 0 1
} {{step_min_ps = -0.700} {step_max_ps = 1.800}}

test trim-9 {a smallest step of 0.999 ps is printed as 0.999} {
    set path [write_curve below_limit [stepped 412.873 [steps 1.5 {40 0.999}]]]
    list [lindex [split [summary $path] \n] 0] [figure $path step_min_code]
} {{step_min_ps = 0.999} 40}

test trim-10 {a smallest step of 1.001 ps is printed as 1.001} {
    set path [write_curve above_limit [stepped 412.873 [steps 1.5 {40 1.001}]]]
    list [lindex [split [summary $path] \n] 0] [figure $path step_min_code]
} {{step_min_ps = 1.001} 40}

# The expected values are worked out by hand from d = 250 + 2.5 k + 0.01 k^2.
test trim-11 {a quadratic curve gives the figures worked out by hand} {
    set delays {}
    for {set code 0} {$code < 64} {incr code} {
        lappend delays [expr {250 + 2.5 * $code + 0.01 * $code * $code}]
    }
    set path [write_curve quadratic $delays]
    set result {}
    foreach {name value} {step_mean_ps 3.13 step_min_ps 2.51 step_max_ps 3.75 step_carry_ps 3.13
            range_down_ps 90.24 range_up_ps 106.95 range_ps 90.24} {
        lappend result $name [near [figure $path $name] $value 1e-6]
    }
    lappend result step_min_code [figure $path step_min_code]
} {step_mean_ps 1 step_min_ps 1 step_max_ps 1 step_carry_ps 1 range_down_ps 1 range_up_ps 1 range_ps 1 step_min_code 0}

test trim-12 {a curve of four codes is measured with its carry at 1 to 2} {
    summary [case_file two_bits]
} "step_min_ps = 1.250
step_max_ps = 2.900
step_mean_ps = 2.126
step_carry_ps = 2.900
range_down_ps = 5.127
range_up_ps = 1.250
range_ps = 1.250
step_min_code = 2"

test trim-13 {a curve of 256 codes is measured} {
    summary [write_curve eight_bits [linear 300 0.5 256]]
} "step_min_ps = 0.500
step_max_ps = 0.500
step_mean_ps = 0.500
step_carry_ps = 0.500
range_down_ps = 64.000
range_up_ps = 63.500
range_ps = 63.500
step_min_code = 0"

# INPUT FORMS

test trim-14 {lines in shuffled order are sorted by code} {
    set order {}
    for {set index 0} {$index < 64} {incr index} {
        lappend order [expr {($index * 37 + 11) % 64}]
    }
    summary [write_curve shuffled [linear 300 1.8] $order]
} $linear_summary

test trim-15 {delays in exponent form are read} {
    summary [write_curve exponent [linear 300 1.8] {} %.5e]
} $linear_summary

test trim-16 {codes in exponent form are read} {
    set path [file join $folder exponent_codes.txt]
    set channel [open $path w]
    for {set code 0} {$code < 64} {incr code} {
        puts $channel [format "%.4e %.6e" $code [expr {300 + 1.8 * $code}]]
    }
    close $channel
    summary $path
} $linear_summary

test trim-17 {codes with leading zeros are decimal} {
    lindex [trim_steps::read_curve [case_file leading_zeros]] 10
} 325.0

# BAD INPUT

test trim-18 {a missing code is named} -body {
    set order [lsearch -all -inline -not [codes 64] 17]
    summary [write_curve missing_code [linear 300 1.8] $order]
} -returnCodes error -match glob -result {trim curve */missing_code.txt holds 63 codes, not 2^N for N from 1 to 8, and lacks code 17}

test trim-19 {a curve that stops at code 62 fails} -body {
    summary [write_curve short [linear 300 1.8 63]]
} -returnCodes error -match glob -result {trim curve */short.txt holds 63 codes, not 2^N for N from 1 to 8}

test trim-20 {a repeated code is refused at its second line} -body {
    set order [lreplace [codes 64] 41 41 40]
    summary [write_curve repeated [linear 300 1.8] $order]
} -returnCodes error -result {trim curve line 42 "40 372.000000" repeats code 40 of line 41}

test trim-21 {code 64 in a curve of 64 lines is out of range} -body {
    set order [lreplace [codes 65] 17 17]
    summary [write_curve out_of_range [linear 300 1.8 65] $order]
} -returnCodes error -result {trim curve line 64 "64 415.200000" has code 64 outside 0 to 63}

test trim-22 {a negative code is out of range} -body {
    set path [file join $folder negative_code.txt]
    set channel [open $path w]
    puts $channel "0 300\n1 301.8\n-1 303.6\n3 305.4"
    close $channel
    summary $path
} -returnCodes error -result {trim curve line 3 "-1 303.6" has code -1 outside 0 to 3}

test trim-23 {a curve of 512 codes is refused} -body {
    summary [write_curve nine_bits [linear 300 0.2 512]]
} -returnCodes error -match glob -result {trim curve */nine_bits.txt holds 512 codes, not 2^N for N from 1 to 8}

test trim-24 {one code is not a curve} -body {
    summary [case_file one_code]
} -returnCodes error -match glob -result {trim curve */one_code.txt holds 1 codes, not 2^N for N from 1 to 8}

test trim-25 {a line with three fields fails} -body {
    summary [case_file three_fields]
} -returnCodes error -result {trim curve line 3 "2 303.6 1.2" does not hold a code and a delay}

test trim-26 {a line with one field fails} -body {
    summary [case_file one_field]
} -returnCodes error -result {trim curve line 3 "2" does not hold a code and a delay}

test trim-27 {a garbled delay fails} -body {
    summary [case_file bad_number]
} -returnCodes error -result {trim curve line 13 "12 4.1x" does not hold a code and a delay}

test trim-28 {a delay of nan, as a failed measure prints, fails} -body {
    summary [case_file not_a_number]
} -returnCodes error -result {trim curve line 3 "2 nan" does not hold a code and a delay}

test trim-29 {a delay too large for a double fails} -body {
    summary [case_file too_large]
} -returnCodes error -result {trim curve line 3 "2 1e400" does not hold a code and a delay}

test trim-30 {a code that is not a whole number fails} -body {
    summary [case_file fraction_code]
} -returnCodes error -result {trim curve line 3 "2.5 303.6" has code 2.5, which is not a whole number}

test trim-31 {a blank line inside the curve fails} -body {
    summary [case_file blank_line]
} -returnCodes error -result {trim curve line 3 "" does not hold a code and a delay}

test trim-32 {an empty curve fails} -body {
    summary [case_file empty]
} -returnCodes error -match glob -result {trim curve */empty.txt holds no codes}

test trim-33 {a missing curve fails} -body {
    summary [case_file no_such_curve]
} -returnCodes error -match glob -result {no trim curve at */no_such_curve.txt}

# PROGRAM

test trim-34 {the script prints its eight figures and exits 0} {
    run_script [write_curve linear [linear 300 1.8]]
} [list 0 $linear_summary {}]

test trim-35 {the script exits 1 on a garbled curve and prints no figure} {
    run_script [case_file bad_number]
} {1 {} {trim_steps: trim curve line 13 "12 4.1x" does not hold a code and a delay}}

test trim-36 {the script exits 0 on a falling step and prints it negative} {
    lassign [run_script [write_curve falling [stepped 300 [steps 1.8 {20 -0.7}]]]] status output
    list $status [lindex [split $output \n] 0]
} {0 {step_min_ps = -0.700}}

test trim-37 {the script reads trim_curve.txt in the run folder} {
    set run_folder [file join $folder run]
    file mkdir $run_folder
    file copy -force [write_curve linear [linear 300 1.8]] [file join $run_folder trim_curve.txt]
    run_in $run_folder
} [list 0 $linear_summary {}]

test trim-38 {the script exits 1 when the run folder holds no curve} -body {
    set run_folder [file join $folder empty_run]
    file mkdir $run_folder
    run_in $run_folder
} -match glob -result {1 {} {trim_steps: no trim curve at */empty_run/trim_curve.txt}}

cleanupTests
