noise_filter: one filter and its buffer on the low range, input held at the hold-node level

vsup vdd 0 {vdd}
vpd pd 0 0
vrange range 0 0
viref_sup iref_sup 0 {vdd}
iiref iref_sup iref 1u
xbias vdd 0 iref range pd vmid rst rstb ib_pre ib_lpfa ib_lpfb ib_bufa ib_bufb bias

vhold hold_src 0 dc {vdd/2} ac 1
rhold hold_src hold 10k
chold hold 0 50f
xlpf vdd 0 hold flt flt ib_lpfa vmid rst rstb lpf
xbuf vdd 0 flt out out ib_bufa outbuf
cload out 0 1p

.nodeset v(flt)={vdd/2} v(out)={vdd/2}

.control
* filter transfer
ac dec 20 0.01 1meg
let hf = vm(out) / vm(hold_src)
wrdata filter_ac.txt hf

* noise at the buffer output and at the filter node
noise v(out) vhold dec 20 0.01 1meg
setplot previous
wrdata buffer_noise.txt onoise_spectrum
noise v(flt) vhold dec 20 0.01 1meg
setplot previous
wrdata filter_noise.txt onoise_spectrum
.endc

.end
