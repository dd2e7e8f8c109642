Guard-ringed device rows, on current and off current
.param vdd=1.2

vsupply vdd 0 {vdd}
vgate_n gate_n 0 {vdd}
vdrain_n drain_n 0 {vdd}
vgate_p gate_p 0 0
vdrain_p drain_p 0 0
xnrow drain_n gate_n 0 nrow
xprow drain_p gate_p vdd prow

.control
op
let supply_now = v(vdd)
set supply = $&supply_now
let nrow_on_ua = -i(vdrain_n)*1e6
let prow_on_ua = i(vdrain_p)*1e6
echo "nrow_on_ua = $&nrow_on_ua"
echo "prow_on_ua = $&prow_on_ua"

alter vgate_n dc = 0
alter vgate_p dc = $supply
op
let nrow_off_na = -i(vdrain_n)*1e9
let prow_off_na = i(vdrain_p)*1e9
echo "nrow_off_na = $&nrow_off_na"
echo "prow_off_na = $&prow_off_na"
.endc
.end
