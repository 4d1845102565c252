chain_5mv: lockin at 5 mV in phase, high range, with the hold-node range

.include lockin_tb.spice
.include ../design/lockin.spice

xdut vdd 0 in clk clkb iref range pd outp outn ready lockin
cready ready 0 50f

.param tone_pp=5m t_rel=20u t_clk=0 range_hi=1 t_pd2=1 t_pulse=100u
.param pd_start=0

.control
save v(outp) v(outn) v(xdut.xcore.ha) v(xdut.xcore.hb) v(xdut.xcore.vmid)
* Relax the tolerance for this long transient to save 20 to 50 % of its CPU time.
* Against reltol 1e-4 no figure moved by more than a fifth of its settledness margin.
option reltol=1e-3
* Keep the usual truncation-error factor, which ngspice would lower to 1 for the
* controller's XSPICE devices.
set xtrtol=7

* operating point as in the chain bench
optran 0 0 0 300n 1m 0
tran 10n 1.52m 0 200n

* conversion gain 1.5 ms after the release, once settled
let vdiff = v(outp) - v(outn)
meas tran f_end avg vdiff from=1.51m to=1.52m
meas tran f_prev avg vdiff from=1.41m to=1.42m
if abs(f_end - f_prev) < 0.005 * abs(f_end)
  let gain_5mv = f_end / 5e-3
  print gain_5mv
else
  echo "chain_5mv: output still moving, gain withheld"
end

* largest hold-node excursion from vmid over the last ten periods
let hold_a = abs(v(xdut.xcore.ha) - v(xdut.xcore.vmid))
let hold_b = abs(v(xdut.xcore.hb) - v(xdut.xcore.vmid))
meas tran hold_a_max max hold_a from=1.42m to=1.52m
meas tran hold_b_max max hold_b from=1.42m to=1.52m
let hold_range_5mv_mv = 500 * (hold_a_max + hold_b_max + abs(hold_a_max - hold_b_max))
print hold_range_5mv_mv
.endc

.end
