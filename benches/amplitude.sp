amplitude: lockin at one tone amplitude in phase, high range

.include lockin_tb.spice
.include ../design/lockin.spice

xdut vdd 0 in clk clkb iref range pd outp outn ready lockin
cready ready 0 50f

* make amplitude sets tone_pp for each run
.param tone_pp=2m t_rel=20u t_clk=0 range_hi=1 t_pd2=1 t_pulse=100u
.csparam tone_level={tone_pp}
.param pd_start=0

.control
save v(outp) v(outn)
* Relax the tolerance for this long transient to save 20 to 50 % of its CPU time.
option reltol=1e-3
* Keep the usual truncation-error factor, which ngspice would lower to 1 for the
* controller's XSPICE devices.
set xtrtol=7

* operating point as in the chain bench
optran 0 0 0 300n 1m 0
tran 10n 1.52m 0 200n

* conversion gain, once settled
let tone_mv = 1000 * tone_level
print tone_mv
let vdiff = v(outp) - v(outn)
meas tran d_end avg vdiff from=1.51m to=1.52m
meas tran d_prev avg vdiff from=1.41m to=1.42m
if abs(d_end - d_prev) < 0.005 * abs(d_end)
  let gain = d_end / tone_level
  print gain
else
  echo "amplitude: tone not settled, gain withheld"
end
.endc

.end
