* lock-in testbench sources and loads

* supply, reference from its own supply
vsup vdd 0 {vdd}
viref_sup iref_sup 0 {vdd}
iiref iref_sup iref 1u
riref iref_sup iref 100meg

* tone through 10 kOhm, at mid-level until t_rel, then in phase with clk (antiphase for tone_pp < 0)
* and t_tone later than it (earlier for t_tone < 0)
.param t_tone=0
vtone_cm tone_cm 0 {0.6 - tone_pp/2}
vtone_sq tone_sq tone_cm pulse(0 {tone_pp} {t_rel + t_tone} 10n 10n {5u - 10n} 10u)
vtone_mid tone_src tone_sq pwl(0 {tone_pp/2} {t_rel + t_tone} {tone_pp/2} {t_rel + t_tone + 10n} 0)
rtone tone_src in 10k

* complementary clocks through 1 kOhm, rising edges on multiples of 10 us plus t_clk
vclk clk_src 0 pulse(0 {vdd} {t_clk} 5n 5n {5u - 5n} 10u)
vclkb clkb_src 0 pulse({vdd} 0 {t_clk} 5n 5n {5u - 5n} 10u)
rclk clk_src clk 1k
rclkb clkb_src clkb 1k

* range and power-down through 1 kOhm, pd released at t_rel and pulsed again for t_pulse at t_pd2
vrange range_src 0 {vdd * range_hi}
rrange range_src range 1k
vpd pd_src 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel + 5n} 0 {t_pd2} 0 {t_pd2 + 5n} {vdd} {t_pd2 + t_pulse} {vdd} {t_pd2 + t_pulse + 5n} 0)
rpd pd_src pd 1k

* ADC sampling loads
cloadp outp 0 1p
cloadn outn 0 1p
