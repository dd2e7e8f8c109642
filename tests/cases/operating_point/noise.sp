Delay falling 1.2 ps per mV of control with a ripple of 0.9 ps every 0.1 mV, as edge noise would add
.param vdd=1.2

* The output falls when a ramp of 1 V per ns, started by the falling input, passes a threshold that
* the control sets, so the delay in ns is the threshold in V.
vsupply vdd 0 {vdd}
vcontrol vctrl 0 0.85
vin in 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)
vramp ramp 0 pulse(0 3 1.01n 3n 10p 0.1n 4n)
bthreshold threshold 0 v = 0.5 + 1.2*(0.87 - v(vctrl)) + 0.0009*sin(6.2832*(v(vctrl) - 0.87)/0.0001 + 0.7)
bout out 0 v = v(vdd)*min(max(0.5 - (v(ramp) - v(threshold))/0.02, 0), 1)

.control
set search_from = in
set search_to = out
set search_cells = 1
set search_stop = 8n
set search_step = 2p
set search_edge_count = 2
set control = 0.85
set search_slope = 1.5
.include ../../../benches/operating_point.ctl
echo "control_v = $control"
.endc
.end
