chain: lockin at 2 mV in phase and in antiphase, high range

.include lockin_tb.spice
.include ../design/lockin.spice

xdut vdd 0 in clk clkb iref range pd outp outn ready lockin
cready ready 0 50f

* pd is pulsed for 20 us at 1.52 ms, and the tone comes back in antiphase after it,
* because the controller's logic in d_cosim cannot be run a second time after a reset.
.param tone_pp=2m t_rel=20u t_clk=0 range_hi=1 t_pd2=1.52m t_pulse=20u tone_flip=1
.param pd_start=0

.control
save v(outp) v(outn) v(xdut.xcore.p) i(vsup)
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
tran 10n 3.06m 0 200n
let vdiff = v(outp) - v(outn)

* in phase at 2 mV, 1.5 ms after the release
meas tran d_end avg vdiff from=1.51m to=1.52m
meas tran d_prev avg vdiff from=1.41m to=1.42m
meas tran isup avg i(vsup) from=1.42m to=1.52m
let supply_ua = -isup * 1e6
print supply_ua
if abs(d_end - d_prev) < 0.005 * abs(d_end)
  let gain = d_end / 2e-3
  print gain
else
  echo "chain: 2 mV in phase not settled, gain withheld"
end

* preamplifier settling: movement over the last half of each half-period, over its step
meas tran p_lo0 find v(xdut.xcore.p) at=1.49998m
meas tran p_hi_mid find v(xdut.xcore.p) at=1.50248m
meas tran p_hi find v(xdut.xcore.p) at=1.50498m
meas tran p_lo_mid find v(xdut.xcore.p) at=1.50748m
meas tran p_lo find v(xdut.xcore.p) at=1.50998m
let settle_hi = abs((p_hi - p_hi_mid) / (p_hi - p_lo0))
let settle_lo = abs((p_lo - p_lo_mid) / (p_lo - p_hi))
let preamp_settle_pct = 50 * (settle_hi + settle_lo + abs(settle_hi - settle_lo))
print preamp_settle_pct

* in antiphase at 2 mV, 1.5 ms after the second release
meas tran a_end avg vdiff from=3.05m to=3.06m
meas tran a_prev avg vdiff from=2.95m to=2.96m
if abs(a_end - a_prev) < 0.005 * abs(a_end)
  let gain_antiphase = a_end / 2e-3
  print gain_antiphase
else
  echo "chain: 2 mV antiphase not settled, gain withheld"
end
.endc

.end
