start: lockin from power-down on a DC supply, pd high from time zero, no tone

.include ../design/lockin.spice

xdut vdd 0 in clk clkb iref range pd outp outn ready lockin
cready ready 0 50f

.param iref_scale=1 ripple=0 t_rel=205u

* supply with a ripple source in series, at 0 V at time zero and in phase with clk
* The ripple steps 20 ns after each clk edge. With both edges on one instant the time
* step collapsed on a rising clk edge at ss_cold and ff_hot with iref 10 % high.
vsup vdd_dc 0 {vdd}
vripple vdd vdd_dc pulse(0 {ripple} 20n 5n 5n {5u - 5n} 10u)
viref_sup iref_sup 0 {vdd}
iiref iref_sup iref {iref_scale * 1u}
riref iref_sup iref 100meg

* tone source at its common mode
vtone tone_src 0 0.6
rtone tone_src in 10k

* clocks from time zero, high range, pd high from time zero until t_rel
* pd falls on a falling edge of clk, between the controller's clock edges.
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {5u - 5n} 10u)
vclkb clkb_src 0 pulse({vdd} 0 0 5n 5n {5u - 5n} 10u)
rclk clk_src clk 1k
rclkb clkb_src clkb 1k
vrange range_src 0 {vdd}
rrange range_src range 1k
vpd pd_src 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel + 5n} 0)
rpd pd_src pd 1k

* ADC sampling loads
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(outp) v(outn) i(vsup)
* The deck leaves the operating point to ngspice's defaults, the start that a plain
* testbench gets. At reltol 1e-3 the time step collapsed 3.5 us after the release at
* ss_cold with iref 10 % high, and 5e-4 runs through.
option reltol=5e-4
set xtrtol=7
tran 10n 0.405m 0 500n

* supply current in power-down and once running
meas tran isup_pd avg i(vsup) from=0.1m to=0.2m
meas tran isup_run avg i(vsup) from=0.305m to=0.405m
let pd_supply_ua = -isup_pd * 1e6
let supply_ua = -isup_run * 1e6
print pd_supply_ua supply_ua

* offset 0.2 ms after the release, referred to the input through the nominal gain of 40
let vdiff = v(outp) - v(outn)
meas tran d_end avg vdiff from=0.395m to=0.405m
meas tran d_prev avg vdiff from=0.295m to=0.305m
if abs(d_end - d_prev) / 40 < 0.05e-3
  let input_mv = 1000 * d_end / 40
  print input_mv
else
  echo "start: output still moving, offset withheld"
end
.endc

.end
