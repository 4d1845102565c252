chain_low_range: lockin at 2 mV with range low, past ready and the switch to the low range

.include lockin_tb.spice
.include ../design/lockin.spice

xdut vdd 0 in clk clkb iref range pd outp outn ready lockin
cready ready 0 50f

.param tone_pp=2m t_rel=20u t_clk=0 range_hi=0 t_pd2=1 t_pulse=100u
.param pd_start=0

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ready) v(vdd)
* Relax the tolerance for this long transient to save 20 to 50 % of its CPU time.
option reltol=1e-3
* Keep the usual truncation-error factor, which ngspice would lower to 1 for the
* controller's XSPICE devices.
set xtrtol=7
optran 0 0 0 300n 1m 0
tran 10n 3.9m 0 200n
let vdiff = v(outp) - v(outn)
wrdata chain_low_range.txt vdiff v(ready) v(vdd)
.endc

.end
