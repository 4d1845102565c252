pd_pulse: lockin at 2 mV with a 100 us power-down pulse during conversion

.include lockin_tb.spice
.include ../design/lockin.spice

xdut vdd 0 in clk clkb iref range pd outp outn ready lockin
cready ready 0 50f

.param tone_pp=2m t_rel=20u t_clk=0 range_hi=1 t_pd2=0.5m t_pulse=100u
.param pd_start=0

.control
save v(outp) v(outn) v(xdut.xcore.p) v(xdut.xcore.vmid)
* Relax the tolerance for this long transient to save 20 to 50 % of its CPU time.
* Against reltol 1e-4 no figure moved by more than a fifth of its settledness margin.
option reltol=1e-3
* Keep the usual truncation-error factor, which ngspice would lower to 1 for the
* controller's XSPICE devices.
set xtrtol=7
* The operating point is a 1 ms transient with the sources held, pd low, the
* preamplifier's reset open with pd and the controller's other lines at their reset
* levels; pd then rises at 10 ns. Steps of 300 ns
* converge at every corner, where 1 us and 100 ns steps each collapse at one of them.
optran 0 0 0 300n 1m 0
tran 10n 2.1m 0 200n
let vdiff = v(outp) - v(outn)

* gain before the pulse and 1.5 ms after its release
meas tran before avg vdiff from=0.49m to=0.5m
meas tran d_end avg vdiff from=2.09m to=2.1m
meas tran d_prev avg vdiff from=1.99m to=2.0m
let gain_before = before / 2e-3
print gain_before
if abs(d_end - d_prev) < 0.005 * abs(d_end)
  let gain = d_end / 2e-3
  print gain
else
  echo "pd_pulse: output still moving, gain withheld"
end

* preamplifier output from vmid 0.2 ms after the release
let out_err = v(xdut.xcore.p) - v(xdut.xcore.vmid)
meas tran out_avg avg out_err from=0.8m to=0.81m
let preamp_out_err_mv = 1000 * out_avg
print preamp_out_err_mv
.endc

.end
