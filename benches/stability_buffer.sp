stability_buffer: output buffer at unity gain with the 1 pF sampling load

vsup vdd 0 {vdd}
vpd pd 0 0
vrange range 0 {vdd}
viref_sup iref_sup 0 {vdd}
iiref iref_sup iref 1u
xbias vdd 0 iref range pd vmid rst rstb ib_pre ib_lpfa ib_lpfb ib_bufa ib_bufb bias

vin in_src 0 dc {vdd/2}
rin in_src in 10k
xbuf vdd 0 in out out_fb ib_bufa outbuf
vprobe out out_fb dc 0 ac 0
iprobe 0 out dc 0 ac 0
cload out 0 1p

.nodeset v(out)={vdd/2} v(out_fb)={vdd/2}

.control

* voltage injection, then current injection
alter vprobe ac = 1
ac dec 20 1 1g
set run1 = $curplot
let vx = v(out)
let ix = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g

* loop gain, phase 0 at DC for negative feedback
let t = -1 / (1 - 1 / (2 * ({$run1}.ix * v(out) - {$run1}.vx * i(vprobe)) + {$run1}.vx + i(vprobe)))
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac buffer_ugf_hz when tdb=0 fall=last
meas ac buffer_phase find tph when tdb=0 fall=last
meas ac buffer_loop_gain_db find tdb at=1
let buffer_pm_deg = 180 + buffer_phase
print buffer_pm_deg

.endc

.end
