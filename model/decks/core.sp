model_core: lockin_core at 2 mV in phase, high range, read for 1.5 ms after release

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
* Stop at 0.9 ms. model.bench reads the 1.51 to 1.52 ms window from the fitted
* settling, or runs this deck again to 1.52 ms when the fit is not trustworthy.
tran 10n 0.9m 0 200n

* refer to the tone
let gain = (v(outp) - v(outn)) / 2e-3
wrdata gain.txt gain
.endc

.end
