model_filter: filter and buffer on both ranges, and the filter's open-loop transfer

.include bias.spice

* filter B in unity feedback with its buffer, fed through 10 kOhm like a hold node
vin in_src 0 dc {vdd/2} ac 1
rin in_src hold 10k
chold hold 0 50f
xlpfb vdd 0 hold flt flt ib_lpfb vmid ctl_low ctl_high lpf
xbufb vdd 0 flt out out ib_bufb outbuf
cload out 0 1p

* filter A open loop, its output held at the input common mode, swept over three times
* 2 n UT either way
vol_cm ol_cm 0 {vdd/2}
vol_diff ol_in ol_cm dc 0
vol_out ol_out ol_cm dc 0
xlpfa vdd 0 ol_in ol_cm ol_out ib_lpfa vmid ctl_low ctl_high lpf
xbufa vdd 0 ol_out ol_buf ol_buf ib_bufa outbuf
cload_ol ol_buf 0 1p

.control
save v(hold) v(flt) v(out) v(in_src) i(vol_out)

* high range: DC errors, gains and corner, then the open-loop sweep
op
let filter_offset_high_mv = 1000 * (v(flt) - v(hold))
let buffer_offset_high_mv = 1000 * (v(out) - v(flt))
print filter_offset_high_mv buffer_offset_high_mv
ac dec 40 0.01 100k
let gain = vm(flt) / vm(in_src)
let buffer = vm(out) / vm(flt)
meas ac filter_gain_high find gain at=0.01
meas ac buffer_gain_high find buffer at=0.01
let rel = gain / filter_gain_high
meas ac filter_fc_high_hz when rel=0.7071 fall=1
dc vol_diff -0.2 0.2 0.004
wrdata filter_dc_high.txt i(vol_out)

* low range
alter vrange dc = 0
op
let filter_offset_low_mv = 1000 * (v(flt) - v(hold))
let buffer_offset_low_mv = 1000 * (v(out) - v(flt))
print filter_offset_low_mv buffer_offset_low_mv
ac dec 40 0.01 100k
let gain = vm(flt) / vm(in_src)
let buffer = vm(out) / vm(flt)
meas ac filter_gain_low find gain at=0.01
meas ac buffer_gain_low find buffer at=0.01
let rel = gain / filter_gain_low
meas ac filter_fc_low_hz when rel=0.7071 fall=1
dc vol_diff -0.2 0.2 0.004
wrdata filter_dc_low.txt i(vol_out)
.endc

.end
