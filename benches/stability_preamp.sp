stability_preamp: preamplifier loop with its feedback network, mixer and filter loads

vsup vdd 0 {vdd}
vpd pd 0 0
vrange range 0 0
viref_sup iref_sup 0 {vdd}
iiref iref_sup iref 1u
xbias vdd 0 iref range pd vmid rst rstb ib_pre ib_lpfa ib_lpfb ib_bufa ib_bufb bias

vtone tone_src 0 dc {vdd/2} ac 0
rtone tone_src in 10k
xpre vdd 0 in p p_fb vmid ib_pre rst rstb preamp
vclk clk 0 {vdd}
vclkb clkb 0 0
xmix vdd 0 p clk clkb ha hb vmid rst rstb mixer
xlpfa vdd 0 ha flta flta ib_lpfa vmid rst rstb lpf
xlpfb vdd 0 hb fltb fltb ib_lpfb vmid rst rstb lpf

* The filters are only gate loads here; the operating point at ss_cold converges on
* the low range.

* Hold node B has no DC path but leakage while clk is high, which stops the operating
* point at ss_cold, so a noiseless 1 GOhm ties it to vmid.
rhb hb vmid 1g noisy=0

.nodeset v(p_fb)={vdd/2} v(p)={vdd/2} v(ha)={vdd/2} v(hb)={vdd/2} v(flta)={vdd/2} v(fltb)={vdd/2}

* loop probe between the output and the feedback network
vprobe p p_fb dc 0 ac 0
iprobe 0 p dc 0 ac 0

.control

* voltage injection, then current injection
alter vprobe ac = 1
ac dec 20 1 1g
set run1 = $curplot
let vx = v(p)
let ix = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g

* loop gain, phase 0 at DC for negative feedback
let t = -1 / (1 - 1 / (2 * ({$run1}.ix * v(p) - {$run1}.vx * i(vprobe)) + {$run1}.vx + i(vprobe)))
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac preamp_ugf_hz when tdb=0 fall=last
meas ac preamp_phase find tph when tdb=0 fall=last
meas ac preamp_loop_gain_db max tdb from=100 to=1e5
let preamp_pm_deg = 180 + preamp_phase
print preamp_pm_deg

* closed-loop gain and high-pass corner
alter iprobe ac = 0
alter vtone ac = 1
ac dec 40 1 10meg
let gain_pre = vm(p) / vm(tone_src)
meas ac preamp_gain find gain_pre at=100k
let gain_rel = gain_pre / preamp_gain
meas ac preamp_hp_hz when gain_rel=0.7071 rise=1
.endc

.end
