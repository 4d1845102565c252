chain_5mv: lockin at 5 mV in phase, high range, with the hold-node range

.include lockin_tb.spice
.include ../design/lockin.spice

xdut vdd 0 in clk clkb iref range pd outp outn ready lockin
cready ready 0 50f

.param tone_pp=5m t_rel=210u t_clk=0 range_hi=1 t_pd2=1 t_pulse=100u

.control
save v(outp) v(outn) v(xdut.xcore.ha) v(xdut.xcore.hb) v(xdut.xcore.vmid)
* Relax the tolerance for this long transient to save 20 to 50 % of its CPU time.
* Against reltol 1e-4 no figure moved by more than a fifth of its settledness margin.
option reltol=1e-3
* Keep the usual truncation-error factor, which ngspice would lower to 1 for the
* controller's XSPICE devices.
set xtrtol=7

* Start as the start bench does: pd high from time zero, ngspice's own search for the
* operating point with its transient fallback written out, and 200 us of power-down
* for vmid to charge the reset nodes. A 1 ms operating-point transient failed at ff_hot
* with pd low and at tt and ss_cold with pd high, and a release after 15 us left the
* preamplifier 170 mV off vmid at ss_cold.
optran 1 1 1 100n 10u 0
tran 10n 1.71m 0 200n

* conversion gain 1.5 ms after the release, once settled
let vdiff = v(outp) - v(outn)
meas tran f_end avg vdiff from=1.70m to=1.71m
meas tran f_prev avg vdiff from=1.60m to=1.61m
if abs(f_end - f_prev) < 0.005 * abs(f_end)
  let gain_5mv = f_end / 5e-3
  print gain_5mv
else
  echo "chain_5mv: output still moving, gain withheld"
end

* largest hold-node excursion from vmid over the last ten periods
let hold_a = abs(v(xdut.xcore.ha) - v(xdut.xcore.vmid))
let hold_b = abs(v(xdut.xcore.hb) - v(xdut.xcore.vmid))
meas tran hold_a_max max hold_a from=1.61m to=1.71m
meas tran hold_b_max max hold_b from=1.61m to=1.71m
let hold_range_5mv_mv = 500 * (hold_a_max + hold_b_max + abs(hold_a_max - hold_b_max))
print hold_range_5mv_mv
.endc

.end
