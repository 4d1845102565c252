* preamplifier loop with its loads and probe

vsup vdd 0 {vdd}
vrange range 0 0
viref_sup iref_sup 0 {vdd}
iiref iref_sup iref 1u
* pd drives every reset and the follower here; no re-centring
xbias vdd 0 iref range pd vmid rst rstb ib_pre ib_lpfa ib_lpfb ib_bufa ib_bufb bias

vtone tone_src 0 dc {vdd/2} ac 0
rtone tone_src in 10k
xpre vdd 0 in p p_fb vmid ib_pre rstb rst rstb rst rstb 0 vdd preamp
vclk clk 0 {vdd}
vclkb clkb 0 0
xmix vdd 0 p clk clkb ha hb vmid rst rstb mixer
xlpfa vdd 0 ha flta flta ib_lpfa vmid rst rstb lpf
xlpfb vdd 0 hb fltb fltb ib_lpfb vmid rst rstb lpf

* The filters are only gate loads here, on the low range.

* Hold node B has no DC path but leakage while clk is high, so a noiseless 1 GOhm
* ties it to vmid.
rhb hb vmid 1g noisy=0

* loop probe between the output and the feedback network
vprobe p p_fb dc 0 ac 0
iprobe 0 p dc 0 ac 0
