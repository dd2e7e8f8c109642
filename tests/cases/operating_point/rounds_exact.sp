Delay falling 1 ps per mV of control, starting at 0.5 V, 500 ps at 0.94 V
.param vdd=1.2

vsupply vdd 0 {vdd}
vcontrol vctrl 0 0.5
vin in 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)
vramp ramp 0 pulse(0 3 1.01n 3n 10p 0.1n 4n)
bthreshold threshold 0 v = 0.5 + 1.0*(0.94 - v(vctrl))
bout out 0 v = v(vdd)*min(max(0.5 - (v(ramp) - v(threshold))/0.02, 0), 1)

.control
set search_from = in
set search_to = out
set search_cells = 1
set search_stop = 8n
set search_step = 2p
set search_edge_count = 2
set control = 0.5
set search_slope = 1.5
.include ../../../benches/operating_point.ctl
echo "control_v = $control"
.endc
.end
