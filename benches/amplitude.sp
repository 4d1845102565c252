amplitude: lockin at 0.5 to 5 mV in phase, high range

.include lockin_tb.spice
.include ../design/lockin.spice

xdut vdd 0 in clk clkb iref range pd outp outn lockin

.param tone_pp=2m t_rel=20u t_clk=0 range_hi=1 t_pd2=1 t_pulse=100u

.control
save v(outp) v(outn)

* tone amplitudes in uV peak-to-peak
set amplitudes = ( 500 1000 2000 3000 5000 )

foreach uv $amplitudes
  echo "amplitude: $uv uV tone"
  alterparam tone_pp = {$uv}u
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
  if abs(d_end - d_prev) < 0.005 * abs(d_end)
    let gain_{$uv}uv = d_end / ($uv * 1e-6)
    print gain_{$uv}uv
  else
    echo "amplitude: $uv uV tone not settled, gain withheld"
  end
end
.endc

.end
