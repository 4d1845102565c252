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

* The operating point is a 1 ms transient with the sources held, pd low, the
* preamplifier's reset open with pd and the controller's other lines at their reset
* levels; pd then rises at 10 ns. Steps of 300 ns
* converge at every corner, where 1 us and 100 ns steps each collapse at one of them.
optran 0 0 0 300n 1m 0
tran 10n 1.52m 0 200n

* conversion gain, once settled
let vdiff = v(outp) - v(outn)
meas tran f_end avg vdiff from=1.51m to=1.52m
meas tran f_prev avg vdiff from=1.41m to=1.42m
if abs(f_end - f_prev) < 0.005 * abs(f_end)
  let gain_5mv = f_end / 5e-3
  print gain_5mv
else
  echo "chain_5mv: output still moving, gain withheld"
end

* hold-node range from vmid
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
