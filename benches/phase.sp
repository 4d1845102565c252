phase: lockin_core at 2 mV, high range, with the tone or one of its edges late or early against clk

.include lockin_tb.spice
.include ../design/lockin_core.spice
.include core_controls.spice

* lockin_core with its control lines from sources: the tone is moved by alterparam and
* reset, which the settle controller's logic in d_cosim cannot follow.

xdut vdd 0 in clk clkb iref range pd prst prstb fol folb hrst hrstb rcen rcenb outp outn lockin_core

.param tone_pp=2m t_rel=20u t_clk=0 range_hi=1 t_pd2=1 t_pulse=100u

* edges=1 moves each edge of the tone alone (make phase-edges)
.param edges=0
.csparam edges={edges}

.control
save v(outp) v(outn)

* delays after clk in ns, negative for an edge that leads, and what each one moves:
* 0 the whole tone, 1 its rising edge alone, 2 its falling edge alone
if edges = 0
  set delays = ( -100 -75 -50 100 425 450 )
  set moved = ( 0 0 0 0 0 0 )
else
  set delays = ( -125 -100 -75 100 900 1100 -125 -100 -75 100 900 1100 )
  set moved = ( 1 1 1 1 1 1 2 2 2 2 2 2 )
end

* Each window edge is interpolated between the two delays of one group that straddle
* a typical gain limit, so each group's list must straddle both edges.
let window_start = vector(3)
let window_end = vector(3)
let have_start = 0 * vector(3)
let have_end = 0 * vector(3)
set settled = 1
set previous_edge = -1
let k = 0
let count = $#delays

while k < count
  let item = k + 1
  set ns = $delays[$&item]
  set edge = $moved[$&item]
  let k = k + 1

  * move the whole tone or one edge
  alterparam t_tone = 0
  alterparam t_rise = 0
  alterparam t_fall = 0
  if $edge = 0
    echo "phase: tone $ns ns after clk"
    alterparam t_tone = {$ns}n
  end
  if $edge = 1
    echo "phase: rising edge $ns ns after clk"
    alterparam t_rise = {$ns}n
  end
  if $edge = 2
    echo "phase: falling edge $ns ns after clk"
    alterparam t_fall = {$ns}n
  end
  reset

  * Relax the tolerance as in the chain bench. A reset restores the configured
  * options, so this must follow it.
  option reltol=1e-3

  * run from the power-down state, as in the chain bench
  optran 0 0 0 1u 1m 0
  tran 10n 1.52m 0 200n

  * conversion gain, once settled
  let vdiff = v(outp) - v(outn)
  meas tran d_end avg vdiff from=1.51m to=1.52m
  meas tran d_prev avg vdiff from=1.41m to=1.42m
  if $ns < 0
    let magnitude = -$ns
    set label = early_{$&magnitude}ns
  else
    set label = late_{$ns}ns
  end
  if $edge = 1
    set label = rise_$label
  end
  if $edge = 2
    set label = fall_$label
  end
  if abs(d_end - d_prev) < 0.005 * abs(d_end)
    let gain = d_end / 2e-3
    let gain_{$label} = gain
    print gain_{$label}
  else
    echo "phase: $label not settled, gain withheld"
    set settled = 0
    let gain = 0
  end

  * window edge between this delay and the one before in the same group
  let inside = (gain ge 37) & (gain le 43)
  if $edge = $previous_edge
    let before = $previous_gain
    let before_inside = $previous_inside
    if inside ne before_inside
      let limit = 37
      if (before gt 43) | (gain gt 43)
        let limit = 43
      end
      let crossing = $previous_ns + (limit - before) / (gain - before) * ($ns - $previous_ns)
      if inside
        let window_start[$edge] = crossing
        let have_start[$edge] = 1
      else
        let window_end[$edge] = crossing
        let have_end[$edge] = 1
      end
    end
  end
  set previous_edge = $edge
  set previous_ns = $ns
  set previous_gain = "$&gain"
  set previous_inside = "$&inside"
end

* windows of delay with the gain inside the typical limits
if $settled eq 0
  echo "phase: a run did not settle, windows withheld"
else
  if edges = 0
    if have_start[0]
      let window_start_ns = window_start[0]
      print window_start_ns
    else
      echo "phase: no delay in the list leads the window"
    end
    if have_end[0]
      let window_end_ns = window_end[0]
      print window_end_ns
    else
      echo "phase: no delay in the list lags the window"
    end
  else
    if have_start[1] & have_end[1] & have_start[2] & have_end[2]
      let rise_window_start_ns = window_start[1]
      let rise_window_end_ns = window_end[1]
      let fall_window_start_ns = window_start[2]
      let fall_window_end_ns = window_end[2]
      print rise_window_start_ns rise_window_end_ns fall_window_start_ns fall_window_end_ns
    else
      echo "phase: an edge's list does not straddle both ends of its window"
    end
  end
end

if edges = 0
  * quarter period late, with the whole tone moved
  * This run is read 1 ms later than the others, because at 1.52 ms its output still
  * moves by 1 % in 100 us, with the preamplifier's high-pass time constant.
  echo "phase: tone 2500 ns after clk"
  alterparam t_tone = 2500n
  reset
  option reltol=1e-3
  optran 0 0 0 1u 1m 0
  tran 10n 2.52m 0 200n
  let vdiff = v(outp) - v(outn)
  meas tran q_end avg vdiff from=2.51m to=2.52m
  meas tran q_prev avg vdiff from=2.41m to=2.42m
  if abs(q_end - q_prev) < 0.005 * abs(q_end)
    let gain_late_2500ns = q_end / 2e-3
    print gain_late_2500ns
  else
    echo "phase: tone 2500 ns after clk not settled, gain withheld"
  end
end
.endc

.end
