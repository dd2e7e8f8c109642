Delay spread of two delay cells that share one line bias
.param vdd=1.2

vsupply vdd 0 {vdd}
vbias bias_vdd 0 {vdd}
vcontrol vctrl 0 0.85
xbias vctrl vn bias_vdd 0 line_bias

* Cell a drives cell b as in the line. The bias's own mismatch moves both alike and the loop removes
* it, so the figure is the spread of their difference, scaled to one cell.
vclock clock 0 pulse(0 {vdd} 0.2n 20p 20p 3.98n 8n)
xdrive clock in vn vdd 0 delay_cell
xa in mid vn vdd 0 delay_cell
xb mid out vn vdd 0 delay_cell
xload out tail vn vdd 0 delay_cell
xidle1 0 idle1 vn vdd 0 delay_cell
xidle2 0 idle2 vn vdd 0 delay_cell
xidle3 0 idle3 vn vdd 0 delay_cell
xidle4 0 idle4 vn vdd 0 delay_cell
xidle5 0 idle5 vn vdd 0 delay_cell
xidle6 0 idle6 vn vdd 0 delay_cell

.control
op
let half_now = v(vdd)/2
set half = $&half_now

* LOCK SEARCH
* Three steps at a fixed slope of 1.5 ps per mV bring the mean of the two cells near 500 ps, as the loop
* would for this sample. The figure is scaled by the pair's mean, so the rest of the error drops out.
set control = 0.85
foreach step 0 1 2 3
  alter vcontrol dc = $control
  tran 10p 3n
  meas tran a_delay trig v(in) val=$half rise=1 targ v(mid) val=$half rise=1
  meas tran b_delay trig v(mid) val=$half rise=1 targ v(out) val=$half rise=1
  let mean_ps = (a_delay + b_delay)*0.5e12
  let next = $control + (mean_ps - 500)/1500
  set control = $&next
end

let pair_mean_ps = mean_ps
let delay_ps = 500*(1 + (a_delay - b_delay)/(sqrt(2)*(a_delay + b_delay)/2))
echo "pair_mean_ps = $&pair_mean_ps"
echo "delay_ps = $&delay_ps"
.endc
.end
