phase: lockin_core at 2 mV, high range, with the tone late or early against clk

.include lockin_tb.spice
.include ../design/lockin_core.spice
.include core_controls.spice

* lockin_core with its control lines from sources: the tone is moved by alterparam and
* reset, which the settle controller's logic in d_cosim cannot follow.

xdut vdd 0 in clk clkb iref range pd prst prstb fol folb hrst hrstb rcen rcenb outp outn lockin_core

.param tone_pp=2m t_rel=20u t_clk=0 range_hi=1 t_pd2=1 t_pulse=100u

.control
save v(outp) v(outn)

* tone delays after clk in ns, rising, negative for a tone that leads
set delays = ( -100 -75 -50 100 425 450 )

* Each window edge is interpolated between the two delays in the list that straddle
* a typical gain limit, so the list must straddle both edges.
set have_previous = 0
set settled = 1
set have_start = 0
set have_end = 0

foreach ns $delays
  echo "phase: tone $ns ns after clk"
  alterparam t_tone = {$ns}n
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
  if abs(d_end - d_prev) < 0.005 * abs(d_end)
    let gain = d_end / 2e-3
    let gain_{$label} = gain
    print gain_{$label}
  else
    echo "phase: tone $ns ns after clk not settled, gain withheld"
    set settled = 0
    let gain = 0
  end

  * window edge between this delay and the one before, if the gain crosses a limit
  let inside = (gain ge 37) & (gain le 43)
  if $have_previous
    let before = $previous_gain
    let before_inside = $previous_inside
    if inside ne before_inside
      let limit = 37
      if (before gt 43) | (gain gt 43)
        let limit = 43
      end
      let edge = $previous_ns + (limit - before) / (gain - before) * ($ns - $previous_ns)
      if inside
        set window_start = "$&edge"
        set have_start = 1
      else
        set window_end = "$&edge"
        set have_end = 1
      end
    end
  end
  set have_previous = 1
  set previous_ns = $ns
  set previous_gain = "$&gain"
  set previous_inside = "$&inside"
end

* window of tone delay with the gain inside the typical limits
if $settled eq 0
  echo "phase: a run did not settle, window withheld"
else
  if $have_start
    let window_start_ns = $window_start
    print window_start_ns
  else
    echo "phase: no delay in the list leads the window"
  end
  if $have_end
    let window_end_ns = $window_end
    print window_end_ns
  else
    echo "phase: no delay in the list lags the window"
  end
end

* quarter period late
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
.endc

.end
