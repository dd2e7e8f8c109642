package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lock_voltage.tcl]

# The figures that the post step derives from the sweep are checked against second simulations at the
# lock voltage and 10 mV either side of it, on the schematic at tt. The sweep interpolates over 25 mV,
# which leaves under 2 ps of error on this curve.
set folder [file join $root build tests lock_voltage_sim]
file delete -force $folder
file mkdir $folder

proc deck_text {root control_block} {
    set channel [open [file join $root benches delay.sp]]
    set bench [read $channel]
    close $channel
    set lines [split $bench \n]
    set body [join [lrange $lines 1 end] \n]
    set body [string range $body 0 [expr {[string first .control $body] - 1}]]
    return "[lindex $lines 0]
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include [file join $root cells delay_cell.spice]
.include [file join $root cells line_bias.spice]
.include [file join $root cells inverter_pair.spice]
$body
$control_block
.end
"
}

proc run_deck {name text} {
    set path [file join $::folder $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set home [pwd]
    cd $::folder
    try {
        return [exec ngspice -b $name.sp 2>@1]
    } finally {
        cd $home
    }
}

set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $channel

proc check_point {name control} {
    set check [format {.control
op
let half_now = v(vdd)/2
set half = $&half_now
alter vcontrol dc = %.5f
tran 10p 4.6n
meas tran drive_delay trig v(clock) val=$half rise=1 targ v(in) val=$half rise=1
meas tran dut_delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
meas tran dut_fall trig v(in) val=$half fall=1 targ v(out) val=$half fall=1
let drive_ps = drive_delay*1e12
let dut_ps = dut_delay*1e12
let fall_ps = dut_fall*1e12
let bias = v(vn)[0]
let bias_ua = -i(vbias)[0]*1e6
echo "CHECK $&drive_ps $&dut_ps $&bias $&bias_ua $&fall_ps"
.endc} $control]
    set output [run_deck $name [deck_text $::root $check]]
    if {![regexp {CHECK (\S+) (\S+) (\S+) (\S+) (\S+)} $output - drive dut bias current fall]} {
        error "the check run $name printed no delays"
    }
    return [list $drive $dut $bias $current $fall]
}

proc sweep_and_check {} {
    global root folder
    set bench [open [file join $root benches delay.sp]]
    set text [read $bench]
    close $bench
    set control [string range $text [string first .control $text] [expr {[string first .endc $text] + 4}]]
    run_deck sweep [deck_text $root $control]
    set rows [lock_voltage::read_curve [file join $folder delay_curve.txt]]
    set falls [lock_voltage::read_curve [file join $folder fall_curve.txt]]
    set lock [lock_voltage::crossing $falls]
    return [dict create rows $rows falls $falls lock $lock \
        at [check_point at_lock $lock] \
        below [check_point below_lock [expr {$lock - 0.01}]] \
        above [check_point above_lock [expr {$lock + 0.01}]]]
}

set result [sweep_and_check]
set rows [dict get $result rows]
set falls [dict get $result falls]
set lock [dict get $result lock]
lassign [dict get $result at] drive dut bias current fall

test lock-sim-1 {the falling-edge delay at the interpolated lock voltage is 500 ps} {
    expr {abs($fall - 500.0) < 3.0 ? "ok" : "delay $fall ps at $lock V"}
} ok

test lock-sim-6 {the interpolated difference of the two edges matches the two delays at the lock voltage} {
    set interpolated [expr {[lock_voltage::delay_at $falls $lock 2] - [lock_voltage::delay_at $rows $lock 2]}]
    set simulated [expr {$fall - $dut}]
    expr {abs($simulated - $interpolated) < 3.0 ? "ok" : "difference $simulated ps, interpolated $interpolated ps"}
} ok

test lock-sim-2 {the interpolated vn matches vn at the lock voltage} {
    set interpolated [lock_voltage::delay_at $rows $lock 3]
    expr {abs($bias - $interpolated) < 0.005 ? "ok" : "vn $bias V, interpolated $interpolated V"}
} ok

test lock-sim-3 {the interpolated edge excess matches the two delays at the lock voltage} {
    set interpolated [expr {[lock_voltage::delay_at $rows $lock 2] - [lock_voltage::delay_at $rows $lock 1]}]
    set simulated [expr {$dut - $drive}]
    expr {abs($simulated - $interpolated) < 3.0 ? "ok" : "excess $simulated ps, interpolated $interpolated ps"}
} ok

test lock-sim-5 {the interpolated bias current matches the current at the lock voltage} {
    set interpolated [lock_voltage::delay_at $rows $lock 4]
    expr {abs($current / $interpolated - 1) < 0.03 ? "ok" : "bias $current uA, interpolated $interpolated uA"}
} ok

test lock-sim-4 {the slope at lock matches two runs 10 mV either side, in size and sense} {
    set simulated [expr {([lindex [dict get $result below] 4] - [lindex [dict get $result above] 4]) / 20.0}]
    set interpolated [lock_voltage::slope $falls]
    expr {$simulated > 0 && abs($interpolated / $simulated - 1) < 0.2 ? "ok" : "slope $interpolated ps/mV, simulated $simulated ps/mV"}
} ok

cleanupTests
