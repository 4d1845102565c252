* lock-in testbench sources and loads

* supply, reference from its own supply
vsup vdd 0 {vdd}
viref_sup iref_sup 0 {vdd}
iiref iref_sup iref 1u
riref iref_sup iref 100meg

* tone through 10 kOhm, at mid-level until t_rel, then in phase with clk (antiphase for tone_pp < 0)
* and t_tone later than it (earlier for t_tone < 0); t_rise and t_fall move one edge alone.
* v(tone_src) - 0.5 is a unit square.
.param t_tone=0 t_rise=0 t_fall=0
vtone_sq tone_sq 0 pulse(0 1 {t_rel + t_tone + t_rise} 10n 10n {5u - 10n - t_rise + t_fall} 10u)
vtone_mid tone_src tone_sq pwl(0 0.5 {t_rel + t_tone} 0.5 {t_rel + t_tone + 10n} 0)
* From t_pd2 the tone is held at mid-level, and once pd is released again after the
* pulse it comes back in antiphase when tone_flip is 1. From t_pd3 it is held again
* and comes back in phase at tone_pp3.
.param tone_flip=0 t_pd3=2 tone_pp3=0
btone tone_out 0 v = 0.6 + (v(tone_src) - 0.5) * (time < t_pd2 ? {tone_pp} : (time < t_pd2 + t_pulse ?
+ {tone_pp * (1 - tone_flip)} : (time < t_pd3 ? {tone_pp * (1 - 2 * tone_flip)} : (time < t_pd3 + t_pulse ? 0 : {tone_pp3}))))
rtone tone_out in 10k

* complementary clocks through 1 kOhm, rising edges on multiples of 10 us plus t_clk
vclk clk_src 0 pulse(0 {vdd} {t_clk} 5n 5n {5u - 5n} 10u)
vclkb clkb_src 0 pulse({vdd} 0 {t_clk} 5n 5n {5u - 5n} 10u)
rclk clk_src clk 1k
rclkb clkb_src clkb 1k

* range and power-down through 1 kOhm, pd pulsed again for t_pulse at t_pd2 and at t_pd3
* pd is released half a clock period before the tone starts, so that the release falls
* between the settle controller's clock edges. range starts low and rises after the
* operating point, so that no input of the controller's logic changes at time zero.
vrange range_src 0 pwl(0 0 5n {vdd * range_hi})
rrange range_src range 1k
* pd_start 0 holds pd low until 10 ns: the settle controller's logic takes a level
* present at time zero as no event, so its reset must rise after the operating point.
.param pd_start={vdd}
vpd pd_src 0 pwl(0 {pd_start} 5n {pd_start} 10n {vdd} {t_rel - 5u} {vdd} {t_rel - 5u + 5n} 0 {t_pd2} 0
+ {t_pd2 + 5n} {vdd} {t_pd2 + t_pulse - 5u} {vdd} {t_pd2 + t_pulse - 5u + 5n} 0
+ {t_pd3} 0 {t_pd3 + 5n} {vdd} {t_pd3 + t_pulse - 5u} {vdd} {t_pd3 + t_pulse - 5u + 5n} 0)
rpd pd_src pd 1k

* ADC sampling loads
cloadp outp 0 1p
cloadn outn 0 1p
