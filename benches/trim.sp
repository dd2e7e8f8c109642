Trimmed stage on a delay cell output at the line's 500 ps operating point, every trim code
.param vdd=1.2

vsupply vdd 0 {vdd}
vstage vdd_stage 0 {vdd}
vcontrol vctrl 0 0.85
xbias vctrl vn vdd 0 line_bias
xtrimbias vctrl vn_trim vdd 0 line_bias

* The stage is driven by a delay cell that also drives the next cell of the line, and draws its own
* bias from a second line bias. Its output carries 100 fF, the straps and the sampler clocks of a phase.
* Every figure is taken on the second rising edge of the tap, one 250 MHz period after the start. On the
* first edge the bottom plates of the bits that are off start from ground instead of from where the
* last rise of the node left them, and their switches clamp them.
vclock clock 0 pulse(0 {vdd} 0.2n 20p 20p 1.98n 4n)
xfirst clock in vn vdd 0 delay_cell
xdrive in tap vn vdd 0 delay_cell
xnext tap tail vn vdd 0 delay_cell
xdut tap out vn_trim trim0 trim1 trim2 trim3 trim4 trim5 vdd_stage 0 trimmed_stage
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
set step = 20p
set curve = trim_curve.txt
shell rm -f $curve
op
let half_now = v(vdd)/2
let supply_now = v(vdd)
set half = $&half_now
set supply = $&supply_now

* OPERATING POINT
* Three steps at a fixed slope of 1.5 ps per mV bring the driving cell near 500 ps, as the loop would.
set control = 0.85
foreach round 0 1 2
  alter vcontrol dc = $control
  tran $step 6n 0 $step
  meas tran drive_delay trig v(in) val=$half rise=2 targ v(tap) val=$half rise=2
  let next = $control + (drive_delay*1e12 - 500)/1500
  set control = $&next
end
alter vcontrol dc = $control

* CODES
* Bit k of the code sets trim k to the supply or to ground.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  foreach bit 0 1 2 3 4 5
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))*$supply
    alter vtrim$bit dc = $&level
  end
  tran $step 7n 0 $step
  meas tran stage_delay trig v(tap) val=$half rise=2 targ v(out) val=$half rise=2
  let stage_ps = stage_delay*1e12
  echo "$code $&stage_ps" >> $curve
end

* SUPPLY AT CODE 63
* The second period of the clock is taken, after the stage has settled from its start.
tran $step 8.4n 0 $step
meas tran drive_delay trig v(in) val=$half rise=2 targ v(tap) val=$half rise=2
meas tran stage_current avg i(vstage) from=4.2n to=8.2n
let drive_ps = drive_delay*1e12
let supply_ua = -stage_current*1e6
echo "control_v = $control"
echo "drive_ps = $&drive_ps"
echo "supply_ua = $&supply_ua"
.endc
.end
