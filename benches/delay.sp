Delay cell against control voltage through the line bias, with the line's load on vn and on its taps
.param vdd=1.2

vsupply vdd 0 {vdd}
vbias bias_vdd 0 {vdd}
vcontrol vctrl 0 {vdd}
xbias vctrl vn bias_vdd 0 line_bias

* The cell under test is driven and loaded by delay cells, and its input and output each carry one
* input of an inverter pair, as every tap of the line does. Seven idle cells bring the gate load on vn
* to the ten cells of the line.
vclock clock 0 pulse(0 {vdd} 0.2n 20p 20p 1.98n 4n)
xdrive clock in vn vdd 0 delay_cell
xdut in out vn vdd 0 delay_cell
xload out tail vn vdd 0 delay_cell
xpair_in in 0 in_a in_b vdd 0 inverter_pair
xpair_out out 0 out_a out_b vdd 0 inverter_pair
cin_a in_a 0 40f
cin_b in_b 0 40f
cout_a out_a 0 40f
cout_b out_b 0 40f
xidle1 0 idle1 vn vdd 0 delay_cell
xidle2 0 idle2 vn vdd 0 delay_cell
xidle3 0 idle3 vn vdd 0 delay_cell
xidle4 0 idle4 vn vdd 0 delay_cell
xidle5 0 idle5 vn vdd 0 delay_cell
xidle6 0 idle6 vn vdd 0 delay_cell
xidle7 0 idle7 vn vdd 0 delay_cell

.control
* The sparse solver KLU runs the extracted cells about twice as fast as the default.
option klu
* A tight truncation-error tolerance keeps each edge steady against the time step; with the default one
* an edge of the mismatch bench moved by 2 ps between runs 0.14 mV of control apart. The tight relative
* tolerance is there for the reason given in benches/pair.sp.
option trtol=1
option reltol=1e-4
set curve = delay_curve.txt
set fall_curve = fall_curve.txt
set bias_curve = bias_curve.txt
shell rm -f $curve $fall_curve $bias_curve

* Vectors belong to one plot, so the supply and threshold are kept as variables.
op
let supply_now = v(vdd)
let half_now = v(vdd)/2
set supply = $&supply_now
set half = $&half_now

* SWEEP
* The list runs past the highest supply; points at or above the supply are left to the last run. The
* first rising and falling edges of the 250 MHz clock are taken, and the edges of the slowest point
* cross within the 4.6 ns window at every corner of the sign-off.
foreach control 0.750 0.775 0.800 0.825 0.850 0.875 0.900 0.925 0.950 0.975 1.000 1.025 1.050 1.075 1.100 1.125 1.150 1.175 1.200 1.225 1.250 1.275 1.300
  if $control < $supply - 0.001
    alter vcontrol dc = $control
    tran 10p 4.6n
    meas tran drive_delay trig v(clock) val=$half rise=1 targ v(in) val=$half rise=1
    meas tran dut_delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
    meas tran drive_fall trig v(clock) val=$half fall=1 targ v(in) val=$half fall=1
    meas tran dut_fall trig v(in) val=$half fall=1 targ v(out) val=$half fall=1
    let drive_ps = drive_delay*1e12
    let dut_ps = dut_delay*1e12
    let drive_fall_ps = drive_fall*1e12
    let dut_fall_ps = dut_fall*1e12
    let bias = v(vn)[0]
    let bias_ua = -i(vbias)[0]*1e6
    let mirror = v(xbias.g1)[0]
    echo "$control $&drive_ps $&dut_ps $&bias $&bias_ua" >> $curve
    echo "$control $&drive_fall_ps $&dut_fall_ps $&bias $&bias_ua" >> $fall_curve
    echo "$control $&bias $&mirror $&bias_ua" >> $bias_curve
  end
end

* CONTROL AT THE SUPPLY
alter vcontrol dc = $supply
tran 10p 4.6n
meas tran fast_drive_delay trig v(clock) val=$half rise=1 targ v(in) val=$half rise=1
meas tran fast_delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
meas tran fast_drive_fall trig v(clock) val=$half fall=1 targ v(in) val=$half fall=1
meas tran fast_fall trig v(in) val=$half fall=1 targ v(out) val=$half fall=1
let fast_drive_ps = fast_drive_delay*1e12
let fast_ps = fast_delay*1e12
let fast_drive_fall_ps = fast_drive_fall*1e12
let fast_fall_ps = fast_fall*1e12
echo "fast_ps = $&fast_ps"
echo "fast_fall_ps = $&fast_fall_ps"
let bias = v(vn)[0]
let bias_ua = -i(vbias)[0]*1e6
let mirror = v(xbias.g1)[0]
echo "$supply $&fast_drive_ps $&fast_ps $&bias $&bias_ua" >> $curve
echo "$supply $&fast_drive_fall_ps $&fast_fall_ps $&bias $&bias_ua" >> $fall_curve
echo "$supply $&bias $&mirror $&bias_ua" >> $bias_curve
.endc
.end
