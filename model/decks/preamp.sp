model_preamp: preamplifier gain and corners from .ac, then a 2 mV step with hold A as load

.include bias.spice
.include chain.spice

* tone source through 10 kOhm, a 2 mV step at 2 us
.param step_pp=2m
vtone tone_src 0 dc 0.6 ac 1 pwl(0 0.6 2u 0.6 2.01u {0.6 + step_pp})
rtone tone_src in 10k

* Both clocks start low and the hold reset starts asserted, so that both switches are
* open for the operating point. At 1 us the reset opens and clk closes switch A.
vclk clk_src 0 pwl(0 0 1u 0 1.005u {vdd})
vclkb clkb_src 0 0
rclk clk_src clk 1k
rclkb clkb_src clkb 1k
vhrst hrst_src 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vhrstb hrstb_src 0 pwl(0 0 1u 0 1.005u {vdd})
rhrst hrst_src hrst 1k
rhrstb hrstb_src hrstb 1k

.csparam tone_step={step_pp}

* The DC solution at ss_cold is marginal at reltol 1e-4, where a perturbation as small as
* 0.5 fF on a mixer node left it to the transient fallback, which cannot charge the
* pseudo-resistor nodes. It converges at 3e-4, and the small-signal figures do not need
* the tighter solution.
.option reltol=3e-4

.control
save v(p) v(in) v(tone_src)

* mid-band gain, high-pass corner and upper corner
ac dec 20 10 10meg
let gain = vm(p) / vm(tone_src)
meas ac preamp_gain find gain at=10k
meas ac preamp_gain_100k find gain at=100k
let rel = gain / preamp_gain
meas ac preamp_hp_hz when rel=0.7071 rise=1
meas ac preamp_upper_hz when rel=0.7071 fall=last

* step with hold A tracking
tran 1n 6u 1.5u 50n
wrdata preamp_step.txt v(p) v(in)
meas tran p_before avg v(p) from=1.5u to=2u
meas tran p_after find v(p) at=6u
let step_gain = (p_after - p_before) / tone_step
print step_gain
.endc

.end
