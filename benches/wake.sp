wake: lockin from a supply ramp, pd released 200 us after it, 2 mV tone running

.include ../design/lockin.spice

xdut vdd 0 in clk clkb iref range pd outp outn ready lockin
cready ready 0 50f

.param tone_pp=2m t_ramp=10u t_rel=210u

* supply ramp, reference from its own ramping supply
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
viref_sup iref_sup 0 pwl(0 0 {t_ramp} {vdd})
iiref iref_sup iref 1u
riref iref_sup iref 100meg

* tone and clocks running from the start, scaled with the ramping supply
* Their edges sit 5 us off the multiples of 10 us, so that the pd release at t_rel falls
* between the settle controller's clock edges.
vtone_unit tone_unit 0 pulse(-0.5 0.5 5u 10n 10n {5u - 10n} 10u)
btone tone_src 0 v = v(vdd) / {vdd} * (0.6 + {tone_pp} * v(tone_unit))
rtone tone_src in 10k
vclk_unit clk_unit 0 pulse(0 1 5u 5n 5n {5u - 5n} 10u)
bclk clk_src 0 v = v(vdd) * v(clk_unit)
bclkb clkb_src 0 v = v(vdd) * (1 - v(clk_unit))
rclk clk_src clk 1k
rclkb clkb_src clkb 1k

* high range, power-down held through the ramp
brange range_src 0 v = v(vdd)
rrange range_src range 1k
vpd_unit pd_unit 0 pwl(0 1 {t_rel} 1 {t_rel + 5n} 0)
bpd pd_src 0 v = v(vdd) * v(pd_unit)
rpd pd_src pd 1k

* ADC sampling loads
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(outp) v(outn) v(xdut.xcore.p) v(xdut.xcore.vmid) v(xdut.xcore.xpre.inn) v(xdut.xcore.xpre.inp)
* Relax the tolerance for this long transient to save CPU time. At reltol 1e-3 the
* time step collapsed 3.8 us after the release at ss_cold, and 5e-4 runs through at
* about the same cost.
option reltol=5e-4
* Keep the usual truncation-error factor, which ngspice would lower to 1 for the
* controller's XSPICE devices.
set xtrtol=7
* Start from the unpowered state as a 1 ms transient with the sources held.
optran 0 0 0 1u 1m 0
tran 10n 1.71m 0 200n

* preamplifier nodes from vmid 0.2 ms after release
let out_err = v(xdut.xcore.p) - v(xdut.xcore.vmid)
let inn_err = v(xdut.xcore.xpre.inn) - v(xdut.xcore.vmid)
let inp_err = v(xdut.xcore.xpre.inp) - v(xdut.xcore.vmid)
meas tran out_avg avg out_err from=0.40m to=0.41m
meas tran inn_avg avg inn_err from=0.40m to=0.41m
meas tran inp_avg avg inp_err from=0.40m to=0.41m
let preamp_out_err_mv = 1000 * out_avg
let preamp_inn_err_mv = 1000 * inn_avg
let preamp_inp_err_mv = 1000 * inp_avg
print preamp_out_err_mv preamp_inn_err_mv preamp_inp_err_mv

* conversion gain 1.5 ms after release
let vdiff = v(outp) - v(outn)
meas tran d_end avg vdiff from=1.70m to=1.71m
meas tran d_prev avg vdiff from=1.60m to=1.61m
if abs(d_end - d_prev) < 0.005 * abs(d_end)
  let gain = d_end / 2e-3
  print gain
else
  echo "wake: output still moving, gain withheld"
end
.endc

.end
