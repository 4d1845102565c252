* lockin_core control lines from pd
* These sources stand in for the settle controller in decks that simulate lockin_core
* alone. They follow its sequence after pd is released 5 us before t_rel (and again
* after the pd pulse at t_pd2): the synchroniser's two clock edges, four cycles of
* follower with the hold nodes reset, eight of re-centring. The lines switch on the
* clk rising edges that t_clk sets, as the controller's would. Each edge is 5 ns
* through 1 kOhm, as pd's.
.param t_prst=10u t_fol=50u t_rcen=130u

vprst prst_src 0 pwl(0 {vdd} {t_rel + t_clk + t_prst} {vdd} {t_rel + t_clk + t_prst + 5n} 0 {t_pd2} 0 {t_pd2 + 5n} {vdd}
+ {t_pd2 + t_pulse + t_clk + t_prst} {vdd} {t_pd2 + t_pulse + t_clk + t_prst + 5n} 0)
vprstb prstb_src 0 pwl(0 0 {t_rel + t_clk + t_prst} 0 {t_rel + t_clk + t_prst + 5n} {vdd} {t_pd2} {vdd} {t_pd2 + 5n} 0
+ {t_pd2 + t_pulse + t_clk + t_prst} 0 {t_pd2 + t_pulse + t_clk + t_prst + 5n} {vdd})
vfol fol_src 0 pwl(0 {vdd} {t_rel + t_clk + t_fol} {vdd} {t_rel + t_clk + t_fol + 5n} 0 {t_pd2} 0 {t_pd2 + 5n} {vdd}
+ {t_pd2 + t_pulse + t_clk + t_fol} {vdd} {t_pd2 + t_pulse + t_clk + t_fol + 5n} 0)
vfolb folb_src 0 pwl(0 0 {t_rel + t_clk + t_fol} 0 {t_rel + t_clk + t_fol + 5n} {vdd} {t_pd2} {vdd} {t_pd2 + 5n} 0
+ {t_pd2 + t_pulse + t_clk + t_fol} 0 {t_pd2 + t_pulse + t_clk + t_fol + 5n} {vdd})
vrcen rcen_src 0 pwl(0 0 {t_rel + t_clk + t_fol} 0 {t_rel + t_clk + t_fol + 5n} {vdd} {t_rel + t_clk + t_rcen} {vdd} {t_rel + t_clk + t_rcen + 5n} 0
+ {t_pd2} 0 {t_pd2 + t_pulse + t_clk + t_fol} 0 {t_pd2 + t_pulse + t_clk + t_fol + 5n} {vdd}
+ {t_pd2 + t_pulse + t_clk + t_rcen} {vdd} {t_pd2 + t_pulse + t_clk + t_rcen + 5n} 0)
rprst prst_src prst 1k
rprstb prstb_src prstb 1k
rfol fol_src fol 1k
rfolb folb_src folb 1k
rrcen rcen_src rcen 1k
ercenb rcenb_src 0 vol = '{vdd} - v(rcen_src)'
rrcenb rcenb_src rcenb 1k

* the hold reset follows the follower
rhrst fol_src hrst 1k
rhrstb folb_src hrstb 1k
