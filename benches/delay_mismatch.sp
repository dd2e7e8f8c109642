Delay spread of two delay cells that share one line bias
.param vdd=1.2

vsupply vdd 0 {vdd}
vbias bias_vdd 0 {vdd}
vcontrol vctrl 0 0.85
xbias vctrl vn bias_vdd 0 line_bias

* Cell a drives cell b as in the line. The bias's own mismatch moves both alike and the loop removes
* it, so the figure is the spread of their difference, scaled to one cell. Two cells stand in front of
* cell a, so that its input edge is shaped as a tap's is, not by the ideal clock. Each cell output carries
* the load of a tap, the next cell and one input of a pair whose outputs carry 40 fF each. The clock
* starts high, so each period begins with the falling edge that the DLL locks.
vclock clock 0 pulse({vdd} 0 0.2n 20p 20p 1.98n 4n)
xfirst clock first vn vdd 0 delay_cell
xdrive first in vn vdd 0 delay_cell
xa in mid vn vdd 0 delay_cell
xb mid out vn vdd 0 delay_cell
xload out tail vn vdd 0 delay_cell
xpair_in in 0 in_a in_b vdd 0 inverter_pair
xpair_mid mid 0 mid_a mid_b vdd 0 inverter_pair
xpair_out out 0 out_a out_b vdd 0 inverter_pair
cin_a in_a 0 40f
cin_b in_b 0 40f
cmid_a mid_a 0 40f
cmid_b mid_b 0 40f
cout_a out_a 0 40f
cout_b out_b 0 40f
xidle1 0 idle1 vn vdd 0 delay_cell
xidle2 0 idle2 vn vdd 0 delay_cell
xidle3 0 idle3 vn vdd 0 delay_cell
xidle4 0 idle4 vn vdd 0 delay_cell
xidle5 0 idle5 vn vdd 0 delay_cell

.control
* The sparse solver KLU runs the extracted cells about twice as fast as the default.
option klu
* A tight truncation-error tolerance keeps each edge steady against the time step; with the default one
* an edge of the mismatch bench moved by 2 ps between runs 0.14 mV of control apart. The tight relative
* tolerance is there for the reason given in benches/pair.sp.
option trtol=1
option reltol=1e-4
set step = 10p
op
let half_now = v(vdd)/2
set half = $&half_now

* LOCK SEARCH
* The mean of the two cells is brought to 500 ps, as the loop would for this sample, on the second
* period, after the line bias has settled from the start. The figure is scaled by the pair's mean, so
* what is left of the error drops out.
set search_from = in
set search_to = out
set search_cells = 2
set search_stop = 7n
set search_step = $step
set search_edge_count = 2
set control = 0.83
set search_slope = 2
.include operating_point.ctl

* EDGES OF THE SECOND PERIOD
tran $step 8.5n 0 $step
meas tran in_fall when v(in)=$half fall=2
meas tran in_rise when v(in)=$half rise=2
set in_fall_at = $&in_fall
set in_rise_at = $&in_rise
meas tran mid_fall when v(mid)=$half fall=1 td=$in_fall_at
meas tran mid_rise when v(mid)=$half rise=1 td=$in_rise_at
set mid_fall_at = $&mid_fall
set mid_rise_at = $&mid_rise
meas tran out_fall when v(out)=$half fall=1 td=$mid_fall_at
meas tran out_rise when v(out)=$half rise=1 td=$mid_rise_at

* FIGURES
let a_delay = mid_rise - in_rise
let b_delay = out_rise - mid_rise
let a_fall = mid_fall - in_fall
let b_fall = out_fall - mid_fall
let drive_ps = (a_fall + b_fall)*0.5e12
let pair_mean_ps = (a_delay + b_delay)*0.5e12
let delay_ps = 500*(1 + (a_delay - b_delay)/(sqrt(2)*(a_delay + b_delay)/2))
let delay_fall_ps = 500*(1 + (a_fall - b_fall)/(sqrt(2)*(a_fall + b_fall)/2))
echo "a_delay = $&a_delay"
echo "b_delay = $&b_delay"
echo "control_v = $control"
echo "drive_ps = $&drive_ps"
echo "pair_mean_ps = $&pair_mean_ps"
echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
.endc
.end
