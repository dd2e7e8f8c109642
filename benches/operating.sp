Delay cell at its locked operating point, with the tap load of the DLL
.param vdd=1.2

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vcontrol vctrl 0 0.85
xbias vctrl vn vdd 0 line_bias

* Every cell output in the chain carries the next cell and one input of an inverter pair, as a tap of
* the line does, and the cell under test has a supply of its own. Six idle cells bring the gate load on
* vn to the ten cells of the line.
vclock clock 0 pulse(0 {vdd} 0.2n 20p 20p 1.98n 4n)
xfirst clock first vn vdd 0 delay_cell
xdrive first in vn vdd 0 delay_cell
xdut in out vn vdd_dut 0 delay_cell
xnext out tail vn vdd 0 delay_cell
xpair_first first 0 first_a first_b vdd 0 inverter_pair
xpair_in in 0 in_a in_b vdd 0 inverter_pair
xpair_out out 0 out_a out_b vdd 0 inverter_pair
cfirst_a first_a 0 40f
cfirst_b first_b 0 40f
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

.control
option klu
* A tight truncation-error tolerance keeps each edge steady against the time step; with the default one
* an edge of the mismatch bench moved by 2 ps between runs 0.14 mV of control apart. The tight relative
* tolerance is there for the reason given in benches/pair.sp.
option trtol=1
option reltol=1e-4
op
let half_now = v(vdd)/2
let high_now = 0.8*v(vdd)
let low_now = 0.2*v(vdd)
set half = $&half_now
set high = $&high_now
set low = $&low_now

* OPERATING POINT
* The cell under test is brought to 500 ps between falling edges, the edges that the DLL locks.
set search_from = in
set search_to = out
set search_cells = 1
set search_stop = 10n
set search_step = 10p
set search_edge_count = 2
set control = 0.83
set search_slope = 2
.include operating_point.ctl

* FIGURES
* The second period after the start is taken, once the chain has settled from its operating point.
tran 10p 10.4n 0 10p
meas tran in_fall when v(in)=$half fall=2
meas tran in_rise when v(in)=$half rise=2
set fall_at = $&in_fall
set rise_at = $&in_rise
meas tran out_fall when v(out)=$half td=$fall_at fall=1
meas tran out_rise when v(out)=$half td=$rise_at rise=1
meas tran ramp_start when v(out)=$high td=$fall_at fall=1
set ramp_at = $&ramp_start
meas tran ramp_end when v(out)=$low td=$ramp_at fall=1
meas tran cell_current avg i(vdut) from=6.2n to=10.2n
meas tran vn_mean avg v(vn) from=6.2n to=10.2n
let fall_ps = (out_fall - in_fall)*1e12
let rise_ps = (out_rise - in_rise)*1e12
let edge_difference_ps = abs(fall_ps - rise_ps)
let edge_skew_ps = fall_ps - rise_ps
let out_fall_ps = (ramp_end - ramp_start)*1e12
let supply_ua = -cell_current*1e6
echo "control_v = $control"
echo "vn_v = $&vn_mean"
echo "fall_ps = $&fall_ps"
echo "rise_ps = $&rise_ps"
echo "edge_difference_ps = $&edge_difference_ps"
echo "edge_skew_ps = $&edge_skew_ps"
echo "out_fall_ps = $&out_fall_ps"
echo "supply_ua = $&supply_ua"
.endc
.end
