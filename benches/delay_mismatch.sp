Delay cell over mismatch at the typical lock point
.param vdd=1.2

* Control and bias of the typical corner for 500 ps, from the delay bench on the extracted cell. Both are ideal
* sources because the DLL shares one bias mirror among all cells, so its mismatch moves every cell alike.
.param vn_lock=0.817 vp_lock=0.3845

vsupply vdd 0 {vdd}
vcontrol vn 0 {vn_lock}
vbias vp 0 {vp_lock}

vclock clock 0 pulse(0 {vdd} 0.2n 20p 20p 3.98n 8n)
xdrive clock in vn vp vdd 0 delay_cell
xdut in out vn vp vdd 0 delay_cell
xload out tail vn vp vdd 0 delay_cell

.control
op
let half_now = v(vdd)/2
set half = $&half_now
tran 5p 8.2n
meas tran dut_delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let delay_ps = dut_delay*1e12
echo "delay_ps = $&delay_ps"
.endc
.end
