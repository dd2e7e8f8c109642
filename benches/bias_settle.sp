Line bias response of vn to a 50 mV step of vctrl, with the line's ten delay cells on vn
.param vdd=1.2

vsupply vdd 0 {vdd}
vbias bias_vdd 0 {vdd}
vcontrol vctrl 0 pwl(0 0.85 20n 0.85 20.01n 0.90)
xbias vctrl vn bias_vdd 0 line_bias

* The cells stand with their inputs low, so every starving device is in deep triode and loads vn with
* its whole gate.
x1 0 out1 vn vdd 0 delay_cell
x2 0 out2 vn vdd 0 delay_cell
x3 0 out3 vn vdd 0 delay_cell
x4 0 out4 vn vdd 0 delay_cell
x5 0 out5 vn vdd 0 delay_cell
x6 0 out6 vn vdd 0 delay_cell
x7 0 out7 vn vdd 0 delay_cell
x8 0 out8 vn vdd 0 delay_cell
x9 0 out9 vn vdd 0 delay_cell
x10 0 out10 vn vdd 0 delay_cell

.control
* The sparse solver KLU runs the extracted cells about twice as fast as the default.
option klu
tran 0.2n 250n
meas tran start find v(vn) at=19n
meas tran final find v(vn) at=249n
let low = start + 0.1*(final - start)
let high = start + 0.9*(final - start)
meas tran t_low when v(vn)=$&low cross=1
meas tran t_high when v(vn)=$&high cross=1
let settle_ns = (t_high - t_low)*1e9
let step_mv = (final - start)*1e3
echo "settle_ns = $&settle_ns"
echo "vn_step_mv = $&step_mv"
.endc
.end
