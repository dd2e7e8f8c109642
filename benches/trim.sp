Trimmed stage on a delay cell output at the line's 500 ps operating point, every trim code
.param vdd=1.2

vsupply vdd 0 {vdd}
vstage vdd_stage 0 {vdd}
vcontrol vctrl 0 0.85
xbias vctrl vn vdd 0 line_bias
xtrimbias vctrl vn_trim vdd 0 line_bias

* The tap drives the next cell of the line and input A of a pair, whose output A drives the stage as
* in the DLL. Input B sits low and its output carries 40 fF. The stage draws its own bias from a second
* line bias, and its output carries 100 fF, the straps and the sampler clocks of a phase. The clock
* starts high, so each period begins with the falling edge of the tap, on which the stage's output rises.
* Every figure is taken on the second falling edge of the tap, one 250 MHz period after the start. On
* the first edge the bottom plates of the bits that are off start from ground instead of from where the
* last rise of the node left them, and their switches clamp them.
vclock clock 0 pulse({vdd} 0 0.2n 20p 20p 1.98n 4n)
xfirst clock in vn vdd 0 delay_cell
xdrive in tap vn vdd 0 delay_cell
xnext tap tail vn vdd 0 delay_cell
xpair tap 0 stage_in spare vdd 0 inverter_pair
cspare spare 0 40f
xdut stage_in out vn_trim trim0 trim1 trim2 trim3 trim4 trim5 vdd_stage 0 trimmed_stage
cload out 0 100f
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0

.control
* The sparse solver KLU runs the extracted array about twice as fast as the default.
option klu
* A tight truncation-error tolerance keeps each step within about 0.1 ps of a run at a tenth of the
* time step. With the default one the step from 31 to 32 read 0.6 to 0.9 ps off at tt. A tight relative
* tolerance holds the edges against where Newton's iteration stops: with the default 1e-3 the step
* from code 5 to 6 at ff_cold read 0.60 ps at a 20 ps and at a 2 ps time step, and 1.95 ps with 1e-4,
* between neighbours of 2.1 to 2.2 ps.
option trtol=1
option reltol=1e-4
set step = 20p
set curve = trim_curve.txt
shell rm -f $curve
op
let half_now = v(vdd)/2
let supply_now = v(vdd)
set half = $&half_now
let high_now = 0.8*v(vdd)
let low_now = 0.2*v(vdd)
set high = $&high_now
set low = $&low_now
set supply = $&supply_now

* OPERATING POINT
set search_from = in
set search_to = tap
set search_cells = 1
set search_stop = 7n
set search_step = $step
set search_edge_count = 2
set control = 0.83
set search_slope = 2
.include operating_point.ctl

* CODES
* Bit k of the code sets trim k to the supply or to ground.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  foreach bit 0 1 2 3 4 5
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))*$supply
    alter vtrim$bit dc = $&level
  end
  tran $step 7n 0 $step
  meas tran in_fall when v(in)=$half fall=2
  set in_fall_at = $&in_fall
  meas tran tap_fall when v(tap)=$half fall=1 td=$in_fall_at
  set tap_fall_at = $&tap_fall
  meas tran out_rise when v(out)=$half rise=1 td=$tap_fall_at
  let stage_delay = out_rise - tap_fall
  let stage_ps = stage_delay*1e12
  echo "stage_delay = $&stage_delay"
  echo "$code $&stage_ps" >> $curve
end

* SUPPLY AT CODE 63
* The second period of the clock is taken, after the stage has settled from its start.
tran $step 8.4n 0 $step
meas tran in_fall when v(in)=$half fall=2
set in_fall_at = $&in_fall
meas tran tap_fall when v(tap)=$half fall=1 td=$in_fall_at
meas tran stage_current avg i(vstage) from=4.2n to=8.2n
meas tran tap_start when v(tap)=$high td=$in_fall_at fall=1
set tap_start_at = $&tap_start
meas tran tap_end when v(tap)=$low td=$tap_start_at fall=1
let tap_fall_ps = (tap_end - tap_start)*1e12
let drive_delay = tap_fall - in_fall
let drive_ps = drive_delay*1e12
let supply_ua = -stage_current*1e6
echo "drive_delay = $&drive_delay"
echo "control_v = $control"
echo "drive_ps = $&drive_ps"
echo "supply_ua = $&supply_ua"
echo "tap_fall_ps = $&tap_fall_ps"
.endc
.end
