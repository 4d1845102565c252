offset: lockin_core with no tone, high range, 1 ms after release

.include lockin_tb.spice
.include ../design/lockin_core.spice
.include core_controls.spice

xdut vdd 0 in clk clkb iref range pd prst prstb fol folb hrst hrstb rcen rcenb outp outn lockin_core

.param tone_pp=0 t_rel=20u t_clk=0 range_hi=1 t_pd2=1 t_pulse=100u

.control
save v(outp) v(outn)
* Relax the tolerance for this long transient to save 20 to 50 % of its CPU time.
* Against reltol 1e-4 no figure moved by more than a fifth of its settledness margin.
* The looser truncation-error factor (trtol 20 against 7) cuts another third; it moved
* two mismatch samples by 0.006 mV or less, input-referred.
option reltol=1e-3
option trtol=20
* Start from the power-down state. The DC solution of the unbiased cells does not
* converge, so the operating point is a 1 ms transient with the sources held.
optran 0 0 0 1u 1m 0
tran 10n 1.02m 0 200n
let vdiff = v(outp) - v(outn)
meas tran d_end avg vdiff from=1.01m to=1.02m
meas tran d_prev avg vdiff from=0.91m to=0.92m

* refer to the input through the nominal conversion gain of 40
if abs(d_end - d_prev) / 40 < 0.05e-3
  let input_mv = 1000 * d_end / 40
  print input_mv
else
  echo "offset: output still moving, offset withheld"
end
.endc

.end
