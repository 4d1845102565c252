stability_filter: filter loop on the high range with the buffer as load

vsup vdd 0 {vdd}
vpd pd 0 0
vrange range 0 {vdd}
viref_sup iref_sup 0 {vdd}
iiref iref_sup iref 1u
xbias vdd 0 iref range pd vmid rst rstb ib_pre ib_lpfa ib_lpfb ib_bufa ib_bufb bias

vin in_src 0 dc {vdd/2}
rin in_src in 10k
cin in 0 50f
xlpf vdd 0 in flt flt_fb ib_lpfa vmid rst rstb lpf
vprobe flt flt_fb dc 0 ac 0
iprobe 0 flt dc 0 ac 0
xbuf vdd 0 flt out out ib_bufa outbuf
cload out 0 1p

.nodeset v(flt)={vdd/2} v(flt_fb)={vdd/2} v(out)={vdd/2}

.control

* voltage injection, then current injection
alter vprobe ac = 1
ac dec 20 1 1g
set run1 = $curplot
let vx = v(flt)
let ix = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g

* loop gain, phase 0 at DC for negative feedback
let t = -1 / (1 - 1 / (2 * ({$run1}.ix * v(flt) - {$run1}.vx * i(vprobe)) + {$run1}.vx + i(vprobe)))
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac filter_ugf_hz when tdb=0 fall=last
meas ac filter_phase find tph when tdb=0 fall=last
meas ac filter_loop_gain_db find tdb at=1
let filter_pm_deg = 180 + filter_phase
print filter_pm_deg

.endc

.end
