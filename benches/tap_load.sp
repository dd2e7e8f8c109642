Delay cell at full drive with one input of the inverter pair on its output, as a tap of the line
.param vdd=1.2

vsupply vdd 0 {vdd}
vbias bias_vdd 0 {vdd}
xbias bias_vdd vn bias_vdd 0 line_bias

* As in the delay bench, seven idle cells bring the gate load on vn to the ten cells of the line. The
* cell under test carries the next cell of the line and input A of a pair, whose outputs carry the 40 fF
* of a trimmed stage each. Input B is held low, as it would sit on another tap.
vclock clock 0 pulse(0 {vdd} 0.2n 20p 20p 3.98n 8n)
xdrive clock in vn vdd 0 delay_cell
xdut in out vn vdd 0 delay_cell
xload out tail vn vdd 0 delay_cell
xpair out 0 outa outb vdd 0 inverter_pair
cloada outa 0 40f
cloadb outb 0 40f
xidle1 0 idle1 vn vdd 0 delay_cell
xidle2 0 idle2 vn vdd 0 delay_cell
xidle3 0 idle3 vn vdd 0 delay_cell
xidle4 0 idle4 vn vdd 0 delay_cell
xidle5 0 idle5 vn vdd 0 delay_cell
xidle6 0 idle6 vn vdd 0 delay_cell
xidle7 0 idle7 vn vdd 0 delay_cell

.control
op
let half_now = v(vdd)/2
set half = $&half_now
tran 10p 4n
meas tran loaded_delay trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
let loaded_ps = loaded_delay*1e12
echo "loaded_ps = $&loaded_ps"
.endc
.end
