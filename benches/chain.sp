chain: lockin at 2 mV in phase, in antiphase and 5 mV, high range

.include lockin_tb.spice
.include ../design/lockin.spice

xdut vdd 0 in clk clkb iref range pd outp outn lockin

.param tone_pp=2m t_rel=20u t_clk=0 range_hi=1 t_pd2=1 t_pulse=100u

.control
save v(outp) v(outn) v(xdut.xcore.p) v(xdut.xcore.ha) v(xdut.xcore.hb) v(xdut.xcore.vmid) i(vsup)

* run in phase at 2 mV
* Start from the power-down state. The DC solution of the unbiased cells does not
* converge, so the operating point is a 1 ms transient with the sources held.
optran 0 0 0 1u 1m 0
tran 10n 1.52m 0 200n
let vdiff = v(outp) - v(outn)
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

* run in antiphase at 2 mV
alterparam tone_pp=-2m
reset
optran 0 0 0 1u 1m 0
tran 10n 1.52m 0 200n
let vdiff = v(outp) - v(outn)
meas tran a_end avg vdiff from=1.51m to=1.52m
meas tran a_prev avg vdiff from=1.41m to=1.42m
if abs(a_end - a_prev) < 0.005 * abs(a_end)
  let gain_antiphase = a_end / 2e-3
  print gain_antiphase
else
  echo "chain: 2 mV antiphase not settled, gain withheld"
end

* run in phase at 5 mV
alterparam tone_pp=5m
reset
optran 0 0 0 1u 1m 0
tran 10n 1.52m 0 200n
let vdiff = v(outp) - v(outn)
meas tran f_end avg vdiff from=1.51m to=1.52m
meas tran f_prev avg vdiff from=1.41m to=1.42m
if abs(f_end - f_prev) < 0.005 * abs(f_end)
  let gain_5mv = f_end / 5e-3
  print gain_5mv
else
  echo "chain: 5 mV in phase not settled, gain withheld"
end

* hold-node range at 5 mV, from vmid
let dev_a = v(xdut.xcore.ha) - v(xdut.xcore.vmid)
let dev_b = v(xdut.xcore.hb) - v(xdut.xcore.vmid)
meas tran ha_max max dev_a from=1.51m to=1.52m
meas tran ha_min min dev_a from=1.51m to=1.52m
meas tran hb_max max dev_b from=1.51m to=1.52m
meas tran hb_min min dev_b from=1.51m to=1.52m
let hold_max_mv = 500 * (ha_max + hb_max + abs(ha_max - hb_max))
let hold_min_mv = 500 * (ha_min + hb_min - abs(ha_min - hb_min))
print hold_max_mv hold_min_mv
.endc

.end
