clk_start: lockin_core offset started with clk high, then with clk low

.include lockin_tb.spice
.include ../design/lockin_core.spice
.include core_controls.spice

xdut vdd 0 in clk clkb iref range pd prst prstb fol folb hrst hrstb rcen rcenb outp outn lockin_core

.param tone_pp=0 t_rel=20u t_clk=0 range_hi=1 t_pd2=1 t_pulse=100u

.control
save v(outp) v(outn)
* Relax the tolerance for this long transient to save 20 to 50 % of its CPU time.
* Against reltol 1e-4 no figure moved by more than a fifth of its settledness margin.
option reltol=1e-3

* Stop each start at 0.4 ms. settled_read fits the output's settling and reads the
* 1.01 to 1.02 ms window from it, or runs this deck again to 1.02 ms when a fit is not
* trustworthy.

* clk high at the start
* Start from the power-down state. The DC solution of the unbiased cells does not
* converge, so the operating point is a 1 ms transient with the sources held.
optran 0 0 0 10u 1m 0
tran 10n 0.4m 0 200n
* refer to the input through the nominal gain of 40
let high_mv = 1000 * (v(outp) - v(outn)) / 40
wrdata high_mv.txt high_mv

* clk low at the start
alterparam t_clk=5u
reset
* A reset restores the configured tolerance, so relax it again.
option reltol=1e-3
optran 0 0 0 10u 1m 0
tran 10n 0.4m 0 200n
* refer to the input through the nominal gain of 40
let low_mv = 1000 * (v(outp) - v(outn)) / 40
wrdata low_mv.txt low_mv
.endc

.end
