Delay cell against control voltage, loaded by a second cell
.param vdd=1.2

vsupply vdd 0 {vdd}
vcontrol vn 0 {vdd}

* PMOS bias mirror as in the DLL. The PMOS starving devices carry four times the reference current, so that
* vp falls close to ground as vctrl reaches VDD.
xbias_n vp vn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.7 W=3 m=2
xbias_p vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 m=3

vclock clock 0 pulse(0 {vdd} 0.2n 20p 20p 3.98n 8n)
xdrive clock in vn vp vdd 0 delay_cell
xdut in out vn vp vdd 0 delay_cell
xload out tail vn vp vdd 0 delay_cell

.control
set curve = delay_curve.txt
shell rm -f $curve

* Vectors belong to one plot, so the supply and threshold are kept as variables.
op
let supply_now = v(vdd)
let half_now = v(vdd)/2
set supply = $&supply_now
set half = $&half_now

* SWEEP
* The sweep starts at 0.65 V because below it a cell at ss_hot no longer passes a 4 ns pulse.
foreach control 0.650 0.675 0.700 0.725 0.750 0.775 0.800 0.825 0.850 0.875 0.900 0.925 0.950 0.975 1.000 1.025 1.050 1.075 1.100 1.125 1.150 1.175
  alter vcontrol dc = $control
  tran 5p 8.2n
  meas tran drive_delay trig v(clock) val=$half rise=1 targ v(in) val=$half rise=1
  meas tran dut_delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
  let drive_ps = drive_delay*1e12
  let dut_ps = dut_delay*1e12
  let bias = v(vp)[0]
  echo "$control $&drive_ps $&dut_ps $&bias" >> $curve
end

* CONTROL AT THE SUPPLY
alter vcontrol dc = $supply
tran 5p 8.2n
meas tran fast_drive_delay trig v(clock) val=$half rise=1 targ v(in) val=$half rise=1
meas tran fast_delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let fast_drive_ps = fast_drive_delay*1e12
let fast_ps = fast_delay*1e12
echo "fast_ps = $&fast_ps"
let bias = v(vp)[0]
echo "$supply $&fast_drive_ps $&fast_ps $&bias" >> $curve
.endc
.end
