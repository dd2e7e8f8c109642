* INPUTS
set search_ready = 1
if $?search_from eq 0
  echo "Error: the operating point search needs search_from, the node whose falling edge starts the delay"
  set search_ready = 0
end
if $?search_to eq 0
  echo "Error: the operating point search needs search_to, the node whose falling edge ends the delay"
  set search_ready = 0
end
if $?search_cells eq 0
  echo "Error: the operating point search needs search_cells, the cells between the two nodes"
  set search_ready = 0
end
if $?search_stop eq 0
  echo "Error: the operating point search needs search_stop, the end of each transient"
  set search_ready = 0
end
if $?search_step eq 0
  echo "Error: the operating point search needs search_step, the time step of each transient"
  set search_ready = 0
end
if $?search_edge_count eq 0
  echo "Error: the operating point search needs search_edge_count, the falling edge of search_from to start from"
  set search_ready = 0
end
if $?control eq 0
  echo "Error: the operating point search needs control, the starting control voltage"
  set search_ready = 0
end
if $?search_slope eq 0
  echo "Error: the operating point search needs search_slope, the first guess of the fall of delay per mV"
  set search_ready = 0
end

* A value that is not a number leaves the check at zero.
if $search_ready
  foreach search_given $search_cells $search_stop $search_step $search_edge_count $control $search_slope
    let search_check = 0
    let search_check = $search_given
    if search_check <= 0
      echo "Error: the operating point search takes positive numbers only, not $search_given"
      set search_ready = 0
    end
  end
end
if $search_ready
  let search_check = $search_edge_count
  if floor(search_check) ne search_check
    echo "Error: the operating point search needs a whole number for search_edge_count, not $search_edge_count"
    set search_ready = 0
  end
end

* SEARCH
* Each step is held to 40 mV and the control to between 0.5 V and the supply. Below about 0.7 V the
* cells stop switching fully and their delay no longer falls with the control.
set search_limit = 12
set search_rounds = 0
unset search_ps
unset search_pinned
if $search_ready
  set search_rate = $search_slope
end
while $search_ready
  let search_count = $search_rounds + 1
  set search_rounds = $&search_count
  alter vcontrol dc = $control
  tran $search_step $search_stop 0 $search_step

  * Edges
  let search_supply = v(vdd)[0]
  let search_half_now = search_supply/2
  set search_half = $&search_half_now
  let search_start = -1
  let search_end = -1
  meas tran search_start when v($search_from)=$search_half fall=$search_edge_count
  if search_start > 0
    set search_at = $&search_start
    meas tran search_end when v($search_to)=$search_half td=$search_at fall=1
  end
  if search_end < 0
    echo "Error: the operating point search found no falling edge of $search_from and then $search_to in round $search_rounds"
    unset search_ps
    break
  end
  let search_delay = (search_end - search_start)*1e12/$search_cells
  set search_ps = $&search_delay
  let search_miss = abs(search_delay - 500)
  if search_miss <= 0.2
    break
  end
  if $search_rounds >= $search_limit
    break
  end

  * Secant after the first round
  * A step under 1 mV moves the delay by little more than the benches' edge noise, so a secant over it
  * that shows the delay rising keeps the last rate instead of stopping the search.
  if $search_rounds > 1
    let search_secant = ($search_last_ps - search_delay)/(($control - $search_last_control)*1e3)
    let search_span = abs($control - $search_last_control)
    if search_secant > 0
      set search_rate = $&search_secant
    else
      if search_span >= 1e-3
        echo "Error: the operating point search stops where the delay per cell rose from $search_last_ps ps to $search_ps ps as the control went from $search_last_control V to $control V"
        break
      end
    end
  end

  * Next control
  let search_move = (search_delay - 500)/($search_rate*1e3)
  if search_move > 0.04
    let search_move = 0.04
  end
  if search_move < -0.04
    let search_move = -0.04
  end
  let search_next = $control + search_move
  set search_clamped = 0
  if search_next > search_supply
    let search_next = search_supply
    set search_clamped = 1
  end
  if search_next < 0.5
    let search_next = 0.5
    set search_clamped = 1
  end
  let search_moved = abs(search_next - $control)
  if search_moved < 1e-6 and $search_clamped
    set search_pinned = 1
    break
  end
  set search_last_ps = $search_ps
  set search_last_control = $control
  set control = $&search_next
end

* LANDING
if $search_ready
  alter vcontrol dc = $control
  echo "search_rounds = $search_rounds"
end
if $?search_ps
  echo "search_ps = $search_ps"
  let search_off = abs($search_ps - 500)
  if search_off > 1
    if $?search_pinned
      echo "Error: the operating point search stopped at the end of the control range, $control V, with $search_ps ps per cell, $&search_off ps from 500 ps"
    else
      echo "Error: the operating point search landed at $search_ps ps per cell, $&search_off ps from 500 ps, with the control at $control V after $search_rounds rounds"
    end
  end
end
