stability: loop gain of the preamplifier, the filter and the buffer by Tian's probe

* Each loop has its own bias bank and is broken at its feedback pin, where a
* series voltage probe and a shunt current probe inject in turn.

vsup vdd 0 {vdd}
vpd pd 0 0
vrange range 0 {vdd}

* preamplifier loop, mixer path A closed, filter A on the hold node
viref1 iref1_sup 0 {vdd}
iiref1 iref1_sup iref1 1u
xbias1 vdd 0 iref1 range pd vmid1 rst1 rstb1 ib_pre1 ib_lpfa1 ib_lpfb1 ib_bufa1 ib_bufb1 bias
vtone tone_src 0 dc 0.6 ac 0
rtone tone_src in 10k
xpre vdd 0 in p p_fb vmid1 ib_pre1 rst1 rstb1 preamp
vprobe_pre p p_fb dc 0 ac 0
iprobe_pre 0 p dc 0 ac 0
vclk clk 0 {vdd}
vclkb clkb 0 0
xmix vdd 0 p clk clkb ha hb vmid1 rst1 rstb1 mixer
xlpf1 vdd 0 ha flt1 flt1 ib_lpfa1 vmid1 rst1 rstb1 lpf
xlpf1b vdd 0 hb flt1b flt1b ib_lpfb1 vmid1 rst1 rstb1 lpf

* Hold node B is open while clk is high and has no DC path but leakage, which stops
* the operating point at ss_cold. It is not measured, so tie it to vmid.
rhb hb vmid1 1g

* filter loop on the high range, broken between out and inn, buffer as load
viref2 iref2_sup 0 {vdd}
iiref2 iref2_sup iref2 1u
xbias2 vdd 0 iref2 range pd vmid2 rst2 rstb2 ib_pre2 ib_lpfa2 ib_lpfb2 ib_bufa2 ib_bufb2 bias
rmid2 vmid2 flt_in 10k
xlpf2 vdd 0 flt_in flt2 flt2_fb ib_lpfa2 vmid2 rst2 rstb2 lpf
vprobe_lpf flt2 flt2_fb dc 0 ac 0
iprobe_lpf 0 flt2 dc 0 ac 0
xbuf2 vdd 0 flt2 out2 out2 ib_bufa2 outbuf
cload2 out2 0 1p

* buffer loop with the 1 pF sampling load, broken between out and inn
viref3 iref3_sup 0 {vdd}
iiref3 iref3_sup iref3 1u
xbias3 vdd 0 iref3 range pd vmid3 rst3 rstb3 ib_pre3 ib_lpfa3 ib_lpfb3 ib_bufa3 ib_bufb3 bias
xbuf3 vdd 0 vmid3 out3 out3_fb ib_bufa3 outbuf
vprobe_buf out3 out3_fb dc 0 ac 0
iprobe_buf 0 out3 dc 0 ac 0
cload3 out3 0 1p

.nodeset v(flt1)={vdd/2} v(flt1b)={vdd/2} v(flt2)={vdd/2} v(flt2_fb)={vdd/2} v(out2)={vdd/2} v(out3)={vdd/2} v(out3_fb)={vdd/2}

.control
save all

* voltage injection
alter vprobe_pre ac = 1
alter vprobe_lpf ac = 1
alter vprobe_buf ac = 1
ac dec 20 1 1g
set run1 = $curplot
let vx_pre = v(p)
let ix_pre = i(vprobe_pre)
let vx_lpf = v(flt2)
let ix_lpf = i(vprobe_lpf)
let vx_buf = v(out3)
let ix_buf = i(vprobe_buf)

* current injection
alter vprobe_pre ac = 0
alter vprobe_lpf ac = 0
alter vprobe_buf ac = 0
alter iprobe_pre ac = 1
alter iprobe_lpf ac = 1
alter iprobe_buf ac = 1
ac dec 20 1 1g

* loop gain, phase 0 at DC for negative feedback
let t_pre = -1 / (1 - 1 / (2 * ({$run1}.ix_pre * v(p) - {$run1}.vx_pre * i(vprobe_pre)) + {$run1}.vx_pre + i(vprobe_pre)))
let t_lpf = -1 / (1 - 1 / (2 * ({$run1}.ix_lpf * v(flt2) - {$run1}.vx_lpf * i(vprobe_lpf)) + {$run1}.vx_lpf + i(vprobe_lpf)))
let t_buf = -1 / (1 - 1 / (2 * ({$run1}.ix_buf * v(out3) - {$run1}.vx_buf * i(vprobe_buf)) + {$run1}.vx_buf + i(vprobe_buf)))
let db_pre = db(t_pre)
let db_lpf = db(t_lpf)
let db_buf = db(t_buf)
let ph_pre = 180 / pi * cph(t_pre)
let ph_lpf = 180 / pi * cph(t_lpf)
let ph_buf = 180 / pi * cph(t_buf)

meas ac preamp_ugf_hz when db_pre=0 fall=last
meas ac preamp_phase find ph_pre when db_pre=0 fall=last
meas ac preamp_loop_gain_db max db_pre from=100 to=1e5
meas ac filter_ugf_hz when db_lpf=0 fall=last
meas ac filter_phase find ph_lpf when db_lpf=0 fall=last
meas ac filter_loop_gain_db find db_lpf at=1
meas ac buffer_ugf_hz when db_buf=0 fall=last
meas ac buffer_phase find ph_buf when db_buf=0 fall=last
meas ac buffer_loop_gain_db find db_buf at=1
let preamp_pm_deg = 180 + preamp_phase
let filter_pm_deg = 180 + filter_phase
let buffer_pm_deg = 180 + buffer_phase
print preamp_pm_deg filter_pm_deg buffer_pm_deg

* closed-loop preamplifier gain and its high-pass corner
alter iprobe_pre ac = 0
alter iprobe_lpf ac = 0
alter iprobe_buf ac = 0
alter vtone ac = 1
ac dec 40 1 10meg
let gain_pre = vm(p) / vm(tone_src)
meas ac preamp_gain find gain_pre at=100k
let gain_rel = gain_pre / preamp_gain
meas ac preamp_hp_hz when gain_rel=0.7071 rise=1
print preamp_gain preamp_hp_hz
.endc

.end
