Delay line of the 8-phase DLL with its isolation pairs and trimmed stages, open loop at lock
.param vdd=1.2

* SUPPLIES
* The delay line keeps the node vdd, where the operating point search reads the supply.
vline vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vpairs vdd_pairs 0 {vdd}
vstages vdd_stages 0 {vdd}
vref vdd_ref 0 {vdd}
vcontrol vctrl 0 0.85
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim5 trim5 0 {vdd}

* LINE BIAS
xbias vctrl vn vdd_bias 0 line_bias
xtrim_bias vctrl vn_trim vdd_bias 0 line_bias

* DELAY LINE
* The clock starts high, so each period begins with the falling edge that the DLL locks.
vclock clk_in 0 pulse({vdd} 0 0.2n 20p 20p 1.98n 4n)
xinput clk_in line_in vn vdd 0 delay_cell
xcell1 line_in tap1 vn vdd 0 delay_cell
xcell2 tap1 tap2 vn vdd 0 delay_cell
xcell3 tap2 tap3 vn vdd 0 delay_cell
xcell4 tap3 tap4 vn vdd 0 delay_cell
xcell5 tap4 tap5 vn vdd 0 delay_cell
xcell6 tap5 tap6 vn vdd 0 delay_cell
xcell7 tap6 tap7 vn vdd 0 delay_cell
xcell8 tap7 tap8 vn vdd 0 delay_cell
xdummy tap8 dummy vn vdd 0 delay_cell

* ISOLATION PAIRS
* The pair output on tap8 is pfd_fb, the feedback input of the PFD, and it drives the stage of ph7 too.
* Until the PFD is drawn, a trimmed stage stands in for its input on pfd_ref, and 40 fF for the input
* of a trimmed stage on the spare output.
xpair1 tap1 tap2 stage_in0 stage_in1 vdd_pairs 0 inverter_pair
xpair2 tap3 tap4 stage_in2 stage_in3 vdd_pairs 0 inverter_pair
xpair3 tap5 tap6 stage_in4 stage_in5 vdd_pairs 0 inverter_pair
xpair4 tap7 tap8 stage_in6 pfd_fb vdd_pairs 0 inverter_pair
xpair5 line_in dummy pfd_ref spare vdd_pairs 0 inverter_pair
cspare spare 0 40f

* TRIMMED STAGES
* The stage on pfd_ref takes its starving gate from its own supply, not from vn_trim. At lock line_in
* falls with tap8 of the period before, so this stage fires with the stage of ph7, and on vn_trim its
* kick pulled ph7 about 15 ps early, which the PFD's input will not do.
xstage0 stage_in0 ph0 vn_trim trim0 trim1 trim2 trim3 trim4 trim5 vdd_stages 0 trimmed_stage
xstage1 stage_in1 ph1 vn_trim trim0 trim1 trim2 trim3 trim4 trim5 vdd_stages 0 trimmed_stage
xstage2 stage_in2 ph2 vn_trim trim0 trim1 trim2 trim3 trim4 trim5 vdd_stages 0 trimmed_stage
xstage3 stage_in3 ph3 vn_trim trim0 trim1 trim2 trim3 trim4 trim5 vdd_stages 0 trimmed_stage
xstage4 stage_in4 ph4 vn_trim trim0 trim1 trim2 trim3 trim4 trim5 vdd_stages 0 trimmed_stage
xstage5 stage_in5 ph5 vn_trim trim0 trim1 trim2 trim3 trim4 trim5 vdd_stages 0 trimmed_stage
xstage6 stage_in6 ph6 vn_trim trim0 trim1 trim2 trim3 trim4 trim5 vdd_stages 0 trimmed_stage
xstage7 pfd_fb ph7 vn_trim trim0 trim1 trim2 trim3 trim4 trim5 vdd_stages 0 trimmed_stage
xref_stage pfd_ref ref_out vdd_ref trim0 trim1 trim2 trim3 trim4 trim5 vdd_ref 0 trimmed_stage
cph0 ph0 0 50f
cph1 ph1 0 50f
cph2 ph2 0 50f
cph3 ph3 0 50f
cph4 ph4 0 50f
cph5 ph5 0 50f
cph6 ph6 0 50f
cph7 ph7 0 50f
cref_out ref_out 0 50f

.control
option klu
set step = 10p
set stop = 24n
set period = 4e-9
* A variable's name runs on through an underscore, so the units of the printed names come from these two.
set ps_unit = _ps
set ns_unit = _ns
op
let half_now = v(vdd)/2
set half = $&half_now

* OPERATING POINT
* The search takes the first fall of its end node after a fall of line_in, so a line longer than one
* period would read as its excess over the period. A first search over six cells, which cannot be
* misread so, brings the control near lock, and the search over the whole line finishes from there.
* That search holds only while the line still grows from one period to the next, so that the fall of
* tap8 from the period before comes ahead of that of line_in. At the fourth fall of line_in, where
* every edge is taken, the line grows by tens of ps per period, which line_drift_ps gives.
set search_from = line_in
set search_to = tap6
set search_cells = 6
set search_stop = 20n
set search_step = $step
set search_edge_count = 4
set control = 0.85
set search_slope = 1.5
.include operating_point.ctl

set search_to = tap8
set search_cells = 8
.include operating_point.ctl

* The search stops within 0.2 ps per cell, which is up to 1.6 ps over the line, so one more step at its
* last slope brings the line within 1 ps.
let nudged = $control + ($search_ps - 500)/($search_rate*1e3)
set control = $&nudged
alter vcontrol dc = $control

* PHASES AT CODES 63 AND 32
* Each tap's edge is found after the previous tap's, so that tap8 is never taken a period early.
foreach code 63 32
  if $code eq 32
    alter vtrim0 dc = 0
    alter vtrim1 dc = 0
    alter vtrim2 dc = 0
    alter vtrim3 dc = 0
    alter vtrim4 dc = 0
  end
  tran $step $stop 0 $step
  meas tran line_fall when v(line_in)=$half fall=$search_edge_count
  set edge_at = $&line_fall
  let rises = vector(9)
  let highs = vector(8)
  foreach k 0 1 2 3 4 5 6 7
    let tap_index = $k + 1
    set tap = $&tap_index
    meas tran tap_fall when v(tap$tap)=$half fall=1 td=$edge_at
    set edge_at = $&tap_fall
    meas tran phase_rise when v(ph$k)=$half rise=1 td=$edge_at
    set rise_at = $&phase_rise
    meas tran phase_fall when v(ph$k)=$half fall=1 td=$rise_at
    let rises[$k] = phase_rise
    let highs[$k] = (phase_fall - phase_rise)*1e9
  end
  meas tran next_rise when v(ph0)=$half rise=1 td=$rise_at
  let rises[8] = next_rise
  let spacings = (rises[1,8] - rises[0,7])*1e12
  let spacing_error = vecmax(abs(spacings - 500))

  if $code eq 63
    * Line
    let line_ps = (tap_fall - line_fall)*1e12
    let line_error = abs(line_ps - $period*1e12)
    if line_error > 1
      echo "Error: the falling edges of line_in and tap8 are $&line_ps ps apart at $control V, more than 1 ps from one period"
    end
    let early_count = $search_edge_count - 1
    set early_edge = $&early_count
    meas tran early_fall when v(line_in)=$half fall=$early_edge
    set edge_at = $&early_fall
    foreach tap 1 2 3 4 5 6 7 8
      meas tran early_tap_fall when v(tap$tap)=$half fall=1 td=$edge_at
      set edge_at = $&early_tap_fall
    end
    let line_drift_ps = line_ps - (early_tap_fall - early_fall)*1e12

    * Supplies
    let window_end = line_fall + $period
    set window_start = $&line_fall
    set window_end = $&window_end
    meas tran line_current avg i(vline) from=$window_start to=$window_end
    meas tran bias_current avg i(vbias) from=$window_start to=$window_end
    meas tran pairs_current avg i(vpairs) from=$window_start to=$window_end
    meas tran stages_current avg i(vstages) from=$window_start to=$window_end
    meas tran ref_current avg i(vref) from=$window_start to=$window_end
    let line_ma = -line_current*1e3
    let bias_ma = -bias_current*1e3
    let pairs_ma = -pairs_current*1e3
    let stages_ma = -stages_current*1e3
    let ref_stage_ma = -ref_current*1e3
    let total_ma = line_ma + bias_ma + pairs_ma + stages_ma + ref_stage_ma
    echo "control_v = $control"
    echo "line_ps = $&line_ps"
    echo "line_drift_ps = $&line_drift_ps"
    echo "line_ma = $&line_ma"
    echo "bias_ma = $&bias_ma"
    echo "pairs_ma = $&pairs_ma"
    echo "stages_ma = $&stages_ma"
    echo "ref_stage_ma = $&ref_stage_ma"
    echo "total_ma = $&total_ma"

    * Phases
    foreach k 0 1 2 3 4 5 6 7
      let high = highs[$k]
      echo "high$k$ns_unit = $&high"
    end
    let high_min_ns = vecmin(highs)
    echo "high_min_ns = $&high_min_ns"
    foreach k 0 1 2 3 4 5 6 7
      let spacing = spacings[$k]
      echo "spacing$k$ps_unit = $&spacing"
    end
    echo "spacing_error_max_ps = $&spacing_error"
  else
    foreach k 0 1 2 3 4 5 6 7
      let spacing = spacings[$k]
      echo "spacing32_$k$ps_unit = $&spacing"
    end
    echo "spacing32_error_max_ps = $&spacing_error"
  end
end
.endc
.end
