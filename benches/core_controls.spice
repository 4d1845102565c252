* lockin_core control lines from pd
* These sources stand in for the settle controller in decks that simulate lockin_core
* alone. They follow its sequence after pd is released 5 us before t_rel (and again
* after the pd pulse at t_pd2): the preamplifier's reset opens with pd, and after the
* synchroniser's two clock edges come four cycles of follower with the hold nodes
* reset and eight of re-centring. The clocked lines switch on the clk rising edges that
* t_clk sets, as the controller's would. Each edge is 5 ns through 1 kOhm, as pd's.
.param t_fol=50u t_rcen=130u

vfol fol_src 0 pwl(0 {vdd} {t_rel + t_clk + t_fol} {vdd} {t_rel + t_clk + t_fol + 5n} 0 {t_pd2} 0 {t_pd2 + 5n} {vdd}
+ {t_pd2 + t_pulse + t_clk + t_fol} {vdd} {t_pd2 + t_pulse + t_clk + t_fol + 5n} 0)
vfolb folb_src 0 pwl(0 0 {t_rel + t_clk + t_fol} 0 {t_rel + t_clk + t_fol + 5n} {vdd} {t_pd2} {vdd} {t_pd2 + 5n} 0
+ {t_pd2 + t_pulse + t_clk + t_fol} 0 {t_pd2 + t_pulse + t_clk + t_fol + 5n} {vdd})
vrcen rcen_src 0 pwl(0 0 {t_rel + t_clk + t_fol} 0 {t_rel + t_clk + t_fol + 5n} {vdd} {t_rel + t_clk + t_rcen} {vdd} {t_rel + t_clk + t_rcen + 5n} 0
+ {t_pd2} 0 {t_pd2 + t_pulse + t_clk + t_fol} 0 {t_pd2 + t_pulse + t_clk + t_fol + 5n} {vdd}
+ {t_pd2 + t_pulse + t_clk + t_rcen} {vdd} {t_pd2 + t_pulse + t_clk + t_rcen + 5n} 0)
rfol fol_src fol 1k
rfolb folb_src folb 1k
rrcen rcen_src rcen 1k
ercenb rcenb_src 0 vol = '{vdd} - v(rcen_src)'
rrcenb rcenb_src rcenb 1k

* the preamplifier's reset follows pd itself, the hold reset the follower
rprst pd_src prst 1k
eprstb prstb_src 0 vol = '{vdd} - v(pd_src)'
rprstb prstb_src prstb 1k
rhrst fol_src hrst 1k
rhrstb folb_src hrstb 1k
