Inverter pair on a delay cell output at the line's 500 ps operating point
.param vdd=1.2

vsupply vdd 0 {vdd}
vbias bias_vdd 0 {vdd}
vcontrol vctrl 0 0.85
xbias vctrl vn bias_vdd 0 line_bias

* The tap is a delay cell output, loaded by the next cell of the line as well as by the pair. Each
* output carries the 40 fF input of a trimmed stage.
vclock clock 0 pulse(0 {vdd} 0.2n 20p 20p 1n 4n)
xfirst clock in vn vdd 0 delay_cell
xdrive in tap vn vdd 0 delay_cell
xnext tap tail vn vdd 0 delay_cell
xdut tap tap outa outb vdd 0 inverter_pair
cloada outa 0 40f
cloadb outb 0 40f

.control
set step = 5p
op
let half_now = v(vdd)/2
set half = $&half_now

* OPERATING POINT
* Three steps at a fixed slope of 1.5 ps per mV bring the driving cell near 500 ps, as the loop would.
set control = 0.85
foreach round 0 1 2
  alter vcontrol dc = $control
  tran 10p 1.6n
  meas tran drive_delay trig v(in) val=$half rise=1 targ v(tap) val=$half rise=1
  let next = $control + (drive_delay*1e12 - 500)/1500
  set control = $&next
end

* EDGES
alter vcontrol dc = $control
tran $step 3.5n 0 $step
meas tran drive_delay trig v(in) val=$half rise=1 targ v(tap) val=$half rise=1
meas tran rise_a trig v(tap) val=$half fall=1 targ v(outa) val=$half rise=1
meas tran rise_b trig v(tap) val=$half fall=1 targ v(outb) val=$half rise=1
meas tran fall_a trig v(tap) val=$half rise=1 targ v(outa) val=$half fall=1
meas tran fall_b trig v(tap) val=$half rise=1 targ v(outb) val=$half fall=1
meas tran tap_fall trig v(tap) val=0.96 fall=1 targ v(tap) val=0.24 fall=1
let drive_ps = drive_delay*1e12
let rise_ps = rise_a*1e12
let fall_ps = fall_a*1e12
let skew_ps = (rise_a - rise_b)*1e12
let offset_ps = abs(skew_ps)
let fall_skew_ps = (fall_a - fall_b)*1e12
let tap_fall_ps = tap_fall*1e12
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
