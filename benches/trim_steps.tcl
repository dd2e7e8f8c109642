namespace eval trim_steps {
    variable bits_max 8
}

# Delays in ps, indexed by trim code. Lines may come in any order, but every code from 0 to
# 2^N - 1 must be present exactly once.
proc trim_steps::read_curve {path} {
    variable bits_max
    if {![file readable $path]} {
        error "no trim curve at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # PARSING
    if {[string trim $text] eq ""} {
        error "trim curve $path holds no codes"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set lines [split [string trimright $text] \n]
    set delays [dict create]
    set origin [dict create]
    set index 0
    foreach line $lines {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        set quoted "trim curve line $index \"[string trim $line]\""
        if {[llength $fields] != 2} {
            error "$quoted does not hold a code and a delay"
        }
        # Fields are read with scan because expr takes 010 as octal. A field past the range of a
        # double (1e400) reads as Inf and is refused.
        set values {}
        foreach field $fields {
            if {![regexp $number $field] || abs([scan $field %lf]) > 1e300} {
                error "$quoted does not hold a code and a delay"
            }
            lappend values [scan $field %lf]
        }
        lassign $values code delay
        if {$code != floor($code)} {
            error "$quoted has code [lindex $fields 0], which is not a whole number"
        }
        set code [expr {entier($code)}]
        if {[dict exists $delays $code]} {
            error "$quoted repeats code $code of line [dict get $origin $code]"
        }
        dict set delays $code $delay
        dict set origin $code $index
    }

    # CODE SET
    set count [dict size $delays]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {(1 << $bits) != $count || $bits < 1 || $bits > $bits_max} {
        set missing {}
        set top [expr {min([tcl::mathfunc::max {*}[dict keys $delays]], 1 << $bits_max)}]
        for {set code 0} {$code < $top} {incr code} {
            if {![dict exists $delays $code]} {
                lappend missing $code
            }
        }
        set problem "trim curve $path holds $count codes, not 2^N for N from 1 to $bits_max"
        if {[llength $missing] == 1} {
            append problem ", and lacks code $missing"
        } elseif {[llength $missing] > 1} {
            append problem ", and lacks codes [join [lrange $missing 0 3] {, }]"
            if {[llength $missing] > 4} {
                append problem " and [expr {[llength $missing] - 4}] more"
            }
        }
        error $problem
    }
    dict for {code line} $origin {
        if {$code < 0 || $code >= $count} {
            set quoted "trim curve line $line \"[string trim [lindex $lines $line-1]]\""
            error "$quoted has code $code outside 0 to [expr {$count - 1}]"
        }
    }

    set curve {}
    for {set code 0} {$code < $count} {incr code} {
        lappend curve [dict get $delays $code]
    }
    return $curve
}

# Figures as a dict in print order. Steps within 1e-6 ps count as equal and the lowest code is
# named, so a linear curve names code 0 and not wherever rounding left the smallest step.
proc trim_steps::figures {curve} {
    set count [llength $curve]
    if {$count < 2 || ($count & ($count - 1))} {
        error "a trim curve of $count codes has no carry step"
    }
    set half [expr {$count / 2}]

    set step_min [expr {[lindex $curve 1] - [lindex $curve 0]}]
    set step_max $step_min
    set min_code 0
    for {set code 1} {$code < $count - 1} {incr code} {
        set step [expr {[lindex $curve $code+1] - [lindex $curve $code]}]
        if {$step < $step_min - 1e-6} {
            set step_min $step
            set min_code $code
        }
        if {$step > $step_max} {
            set step_max $step
        }
    }

    set down [expr {[lindex $curve $half] - [lindex $curve 0]}]
    set up [expr {[lindex $curve end] - [lindex $curve $half]}]
    return [dict create \
        step_min_ps $step_min \
        step_max_ps $step_max \
        step_mean_ps [expr {([lindex $curve end] - [lindex $curve 0]) / ($count - 1.0)}] \
        step_carry_ps [expr {[lindex $curve $half] - [lindex $curve $half-1]}] \
        range_down_ps $down \
        range_up_ps $up \
        range_ps [expr {min($down, $up)}] \
        step_min_code $min_code]
}

proc trim_steps::summary {curve} {
    set lines {}
    dict for {name value} [figures $curve] {
        if {$name eq "step_min_code"} {
            lappend lines [format "%s = %d" $name $value]
        } else {
            lappend lines [format "%s = %.3f" $name $value]
        }
    }
    return [join $lines \n]
}

proc trim_steps::report {path} {
    puts [summary [read_curve $path]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        if {[llength $argv] == 1} {
            trim_steps::report [lindex $argv 0]
        } elseif {[info exists env(SIGNOFF_DIR)]} {
            trim_steps::report [file join $env(SIGNOFF_DIR) trim_curve.txt]
        } else {
            error "usage: tclsh trim_steps.tcl ?curve?, or set SIGNOFF_DIR"
        }
    } problem]} {
        puts stderr "trim_steps: $problem"
        exit 1
    }
}
