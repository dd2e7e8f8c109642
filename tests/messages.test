package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] magic.tcl]
source [file join $root tiles check.tcl]

magic_runs {
    messages {
        attempt ring_width {tiles::guard_ring ring p {0 0 5 5} -width 0.405}
        attempt mim_width {tiles::mim cap 0.995 1}
    }
}

# DECIMALS
test decimal_sum {a sum of rules prints without float noise} -body {
    tiles::decimal [expr {2 * 0.12 + 0.17}]
} -result 0.41

test decimal_whole {a whole number drops its trailing zeros and point} -body {
    tiles::decimal 2.0
} -result 2

test decimal_nanometre {a value rounds to the nanometre} -body {
    tiles::decimal 0.27000000000000002
} -result 0.27

test decimal_negative {a negative value keeps its sign} -body {
    tiles::decimal [expr {0.14 - 0.27}]
} -result -0.13

# RING WIDTH
test ring_width_minimum {the refused ring width in Magic prints its minimum as 0.41} -body {
    lassign [reported messages ring_width] code message
    regexp -inline {at least (\S+) um} $message
} -result {{at least 0.41 um} 0.41}

test ring_width_refused {the ring width just under the minimum is refused in Magic} -body {
    lindex [reported messages ring_width] 0
} -result 1

test ring_width_text {the ring width message} -body {
    tiles::check_ring p {0 0 5 5} 0.27 0.405
} -returnCodes error -result {ring width must be at least 0.41 um (licon.7), got 0.405}

test ring_width_at_limit {a ring width of 0.41 um passes} -body {
    tiles::check_ring p {0 0 5 5} 0.27 0.41
} -result {}

# RULES AS WRITTEN
test mim_width_text {a rule printed straight from the table stays as written} -body {
    reported messages mim_width
} -result {1 {MIM W must be at least 1.0 um (capm.1), got 0.995}}

test latchup_text {the latch-up distance prints as written} -body {
    tiles::check_ring p {0 0 40 40} 0.27 0.41
} -returnCodes error -result {guard ring leaves a point 20.270 um from its tap, over the latch-up distance of 15.0 um (LU.2/LU.3)}

test ring_space_text {the ring space prints as written} -body {
    tiles::check_ring n {0 0 5 5} 0.265 0.41
} -returnCodes error -result {ring space must be at least 0.27 um (difftap.3), got 0.265}

cleanupTests
