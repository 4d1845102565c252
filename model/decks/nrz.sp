model_nrz: preamplifier and mixer with the filters as load, 2 mV tone in phase

.include bias.spice
.include chain.spice

* tone through 10 kOhm, at mid-level until t_tone, then in phase with clk
.param tone_pp=2m t_tone=20u
vtone_cm tone_cm 0 {0.6 - tone_pp/2}
vtone_sq tone_sq tone_cm pulse(0 {tone_pp} {t_tone} 10n 10n {5u - 10n} 10u)
vtone_mid tone_src tone_sq pwl(0 {tone_pp/2} {t_tone} {tone_pp/2} {t_tone + 10n} 0)
rtone tone_src in 10k

* complementary clocks through 1 kOhm, clk rising on multiples of 10 us
* Both start low, which holds both switches open, so that the operating point sees no
* path from the preamplifier output to a reset hold node.
vclk clk_src 0 pulse(0 {vdd} 10u 5n 5n {5u - 5n} 10u)
vclkb clkb_src 0 pulse(0 {vdd} 5u 5n 5n {5u - 5n} 10u)
rclk clk_src clk 1k
rclkb clkb_src clkb 1k

* hold reset for the operating point, released after 2 us
vhrst hrst_src 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
vhrstb hrstb_src 0 pwl(0 0 2u 0 2.005u {vdd})
rhrst hrst_src hrst 1k
rhrstb hrstb_src hrstb 1k

.csparam vdd_level={vdd}

.control
save v(p) v(ha) v(hb) v(clk) v(xmix.ga) v(xmix.gb)
option reltol=1e-3
tran 2n 100u 40u 200n

* mean hold-level difference over the last 6 periods
let hdiff = v(hb) - v(ha)
meas tran hold_diff avg hdiff from=40u to=100u

* clock-to-switch delays at the last falling clk edge: A opens, B closes
let half = vdd_level / 2
meas tran t_clk_fall when v(clk)=$&half fall=last
meas tran t_a_open when v(xmix.ga)=$&half fall=last
meas tran t_b_close when v(xmix.gb)=$&half rise=last
let open_delay_ns = 1e9 * (t_a_open - t_clk_fall)
let close_delay_ns = 1e9 * (t_b_close - t_clk_fall)
print open_delay_ns close_delay_ns

* waveforms of the last 6 periods for the model's figures
wrdata nrz_wave.txt v(p) v(ha) v(hb) v(clk)
.endc

.end
