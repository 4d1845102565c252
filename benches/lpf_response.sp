lpf_response: one filter with its bias bank and the buffer input as load, magnitude on both ranges

vsup vdd 0 {vdd}
viref_sup iref_sup 0 {vdd}
iiref iref_sup iref 1u
riref iref_sup iref 100meg
vpd pd 0 0
vrange range_src 0 {vdd}
rrange range_src range 1k

* input: the hold node level, fed through a switch-like 10 kOhm
vin in_src 0 dc {vdd/2} ac 1
rin in_src in 10k

xbias vdd 0 iref range pd vmid rst rstb ib_pre ib_lpfa ib_lpfb ib_bufa ib_bufb bias
xlpf vdd 0 in flt flt ib_lpfa vmid rst rstb lpf
xbuf vdd 0 flt out out ib_bufa outbuf
cload out 0 1p

.control
save all
set wr_singlescale

* high range
op
ac dec 50 0.1 100k
let mag = vm(flt)
meas ac g_high find mag at=0.1
let rel = mag / g_high
meas ac bw_high_hz when rel=0.7071 fall=1
wrdata lpf_response_high.txt mag

* low range
alter vrange dc = 0
op
ac dec 50 0.1 100k
let mag = vm(flt)
meas ac g_low find mag at=0.1
let rel = mag / g_low
meas ac bw_low_hz when rel=0.7071 fall=1
wrdata lpf_response_low.txt mag
.endc

.end
