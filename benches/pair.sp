Inverter pair on a delay cell output at the line's 500 ps operating point
.param vdd=1.2

vsupply vdd 0 {vdd}
vbias bias_vdd 0 {vdd}
vcontrol vctrl 0 0.85
xbias vctrl vn bias_vdd 0 line_bias

* The tap is a delay cell output, loaded by the next cell of the line as well as by the pair. Each
* output carries the 40 fF input of a trimmed stage. The clock starts high, so each period begins with
* the falling edge that the DLL locks.
vclock clock 0 pulse({vdd} 0 0.2n 20p 20p 1.98n 4n)
xfirst clock in vn vdd 0 delay_cell
xdrive in tap vn vdd 0 delay_cell
xnext tap tail vn vdd 0 delay_cell
xdut tap tap outa outb vdd 0 inverter_pair
cloada outa 0 40f
cloadb outb 0 40f

.control
* The sparse solver KLU runs the extracted cells about twice as fast as the default.
option klu
* A tight truncation-error tolerance holds each edge against the time step: with the default one an edge
* of the mismatch bench moved by 2 ps between runs 0.14 mV of control apart. A tight relative tolerance
* holds it against where Newton's iteration stops: with the default 1e-3 the delay of a sample of the
* pair bench at tt jumped by 2.7 ps between control points 0.2 mV apart, where its slope gives 0.5 ps,
* and rose by up to 0.7 ps where it falls; with 1e-4 it rose by up to 0.6 ps.
option trtol=1
option reltol=1e-4
set step = 5p
op
let half_now = v(vdd)/2
let high_now = 0.8*v(vdd)
let low_now = 0.2*v(vdd)
set half = $&half_now
set high = $&high_now
set low = $&low_now

* OPERATING POINT
* The line bias is still settling over the first periods, so every edge is taken in the second. The
* search keeps its own step when the edges are run with a finer one.
set search_from = in
set search_to = tap
set search_cells = 1
set search_stop = 7n
set search_step = 5p
set search_edge_count = 2
set control = 0.83
set search_slope = 2
.include operating_point.ctl

* EDGES
tran $step 8n 0 $step
meas tran clock_fall when v(clock)=$half fall=2
meas tran in_fall when v(in)=$half fall=2
meas tran in_rise when v(in)=$half rise=2
set clock_fall_at = $&clock_fall
set in_fall_at = $&in_fall
set in_rise_at = $&in_rise
meas tran tap_rise when v(tap)=$half rise=1 td=$in_rise_at
meas tran tap_fall_edge when v(tap)=$half fall=1 td=$in_fall_at
set tap_rise_at = $&tap_rise
set tap_fall_at = $&tap_fall_edge
meas tran outa_rise when v(outa)=$half rise=1 td=$tap_fall_at
meas tran outb_rise when v(outb)=$half rise=1 td=$tap_fall_at
meas tran outa_fall when v(outa)=$half fall=1 td=$tap_rise_at
meas tran outb_fall when v(outb)=$half fall=1 td=$tap_rise_at
meas tran tap_high when v(tap)=$high fall=1 td=$clock_fall_at
meas tran tap_low when v(tap)=$low fall=1 td=$clock_fall_at

* FIGURES
let drive_delay = tap_fall_edge - in_fall
let rise_a = outa_rise - tap_fall_edge
let rise_b = outb_rise - tap_fall_edge
let fall_a = outa_fall - tap_rise
let fall_b = outb_fall - tap_rise
let tap_fall = tap_low - tap_high
let drive_ps = drive_delay*1e12
let rise_ps = rise_a*1e12
let fall_ps = fall_a*1e12
let skew_ps = (rise_a - rise_b)*1e12
let offset_ps = abs(skew_ps)
let fall_skew_ps = (fall_a - fall_b)*1e12
let tap_fall_ps = tap_fall*1e12
echo "drive_delay = $&drive_delay"
echo "rise_a = $&rise_a"
echo "rise_b = $&rise_b"
echo "fall_a = $&fall_a"
echo "fall_b = $&fall_b"
echo "tap_fall = $&tap_fall"
echo "control_v = $control"
echo "drive_ps = $&drive_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "tap_fall_ps = $&tap_fall_ps"
echo "skew_ps = $&skew_ps"
echo "offset_ps = $&offset_ps"
echo "fall_skew_ps = $&fall_skew_ps"
.endc
.end
