model_core: lockin_core at 2 mV in phase, high range, 1.5 ms after release

.include ../../benches/lockin_tb.spice
.include ../../design/lockin_core.spice
.include ../../benches/core_controls.spice

xdut vdd 0 in clk clkb iref range pd prst prstb fol folb hrst hrstb rcen rcenb outp outn lockin_core

.param tone_pp=2m t_rel=20u t_clk=0 range_hi=1 t_pd2=1 t_pulse=100u

.control
save v(outp) v(outn)
* Relax the tolerance as the chain bench does.
option reltol=1e-3

* Start from the power-down state, as the chain bench does.
optran 0 0 0 1u 1m 0
tran 10n 1.52m 0 200n

* gain once the output has moved by less than 0.5 % over the last 100 us
let vdiff = v(outp) - v(outn)
meas tran d_end avg vdiff from=1.51m to=1.52m
meas tran d_prev avg vdiff from=1.41m to=1.42m
let drift_pct = 100 * abs(d_end - d_prev) / abs(d_end)
print drift_pct
if abs(d_end - d_prev) < 0.005 * abs(d_end)
  let gain_transistor = d_end / 2e-3
  print gain_transistor
else
  echo "model_core: output not settled, gain withheld"
end
.endc

.end
