chain: lockin at 2 mV in phase and in antiphase, high range

.include lockin_tb.spice
.include ../design/lockin.spice

xdut vdd 0 in clk clkb iref range pd outp outn ready lockin
cready ready 0 50f

* pd is pulsed for 20 us at 1.71 ms, and the tone comes back in antiphase after it,
* because the controller's logic in d_cosim cannot be run a second time after a reset.
.param tone_pp=2m t_rel=210u t_clk=0 range_hi=1 t_pd2=1.71m t_pulse=20u tone_flip=1

.control
save v(outp) v(outn) v(xdut.xcore.p) i(vsup)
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
tran 10n 3.25m 0 200n
let vdiff = v(outp) - v(outn)

* in phase at 2 mV, 1.5 ms after the release
meas tran d_end avg vdiff from=1.70m to=1.71m
meas tran d_prev avg vdiff from=1.60m to=1.61m
meas tran isup avg i(vsup) from=1.61m to=1.71m
let supply_ua = -isup * 1e6
print supply_ua
if abs(d_end - d_prev) < 0.005 * abs(d_end)
  let gain = d_end / 2e-3
  print gain
else
  echo "chain: 2 mV in phase not settled, gain withheld"
end

* preamplifier settling: movement over the last half of each half-period, over its step
meas tran p_lo0 find v(xdut.xcore.p) at=1.68998m
meas tran p_hi_mid find v(xdut.xcore.p) at=1.69248m
meas tran p_hi find v(xdut.xcore.p) at=1.69498m
meas tran p_lo_mid find v(xdut.xcore.p) at=1.69748m
meas tran p_lo find v(xdut.xcore.p) at=1.69998m
let settle_hi = abs((p_hi - p_hi_mid) / (p_hi - p_lo0))
let settle_lo = abs((p_lo - p_lo_mid) / (p_lo - p_hi))
let preamp_settle_pct = 50 * (settle_hi + settle_lo + abs(settle_hi - settle_lo))
print preamp_settle_pct

* in antiphase at 2 mV, 1.5 ms after the second release
meas tran a_end avg vdiff from=3.24m to=3.25m
meas tran a_prev avg vdiff from=3.14m to=3.15m
if abs(a_end - a_prev) < 0.005 * abs(a_end)
  let gain_antiphase = a_end / 2e-3
  print gain_antiphase
else
  echo "chain: 2 mV antiphase not settled, gain withheld"
end
.endc

.end
