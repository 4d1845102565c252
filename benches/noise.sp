noise: preamplifier with path A closed, and the filter with its buffer, low range

* The post script folds the hold-node noise through the track-and-hold and adds
* the filter's own noise. ngspice has no periodic noise analysis, so the result
* is an estimate from .noise.

vsup vdd 0 {vdd}
vpd pd 0 0
vrange range 0 0

* preamplifier, mixer with path A tracking, both filters on the hold nodes
viref1 iref1_sup 0 {vdd}
iiref1 iref1_sup iref1 1u
xbias1 vdd 0 iref1 range pd vmid1 rst1 rstb1 ib_pre1 ib_lpfa1 ib_lpfb1 ib_bufa1 ib_bufb1 bias
vtone tone_src 0 dc 0.6 ac 1
rtone tone_src in 10k
xpre vdd 0 in p p vmid1 ib_pre1 rst1 rstb1 preamp
vclk clk 0 {vdd}
vclkb clkb 0 0
xmix vdd 0 p clk clkb ha hb vmid1 rst1 rstb1 mixer
xlpf1a vdd 0 ha flt1a flt1a ib_lpfa1 vmid1 rst1 rstb1 lpf
xlpf1b vdd 0 hb flt1b flt1b ib_lpfb1 vmid1 rst1 rstb1 lpf

* Hold node B is open while clk is high and has no DC path but leakage, which stops
* the operating point at ss_cold. It is not measured, so tie it to vmid.
rhb hb vmid1 1g

* filter and buffer, input held at the hold-node level
viref2 iref2_sup 0 {vdd}
iiref2 iref2_sup iref2 1u
xbias2 vdd 0 iref2 range pd vmid2 rst2 rstb2 ib_pre2 ib_lpfa2 ib_lpfb2 ib_bufa2 ib_bufb2 bias
vhold hold_src 0 dc {vdd/2} ac 1
rhold hold_src hold 10k
chold hold 0 50f
xlpf2 vdd 0 hold flt2 flt2 ib_lpfa2 vmid2 rst2 rstb2 lpf
xbuf2 vdd 0 flt2 out2 out2 ib_bufa2 outbuf
cload2 out2 0 1p

.nodeset v(flt1a)={vdd/2} v(flt1b)={vdd/2} v(flt2)={vdd/2} v(out2)={vdd/2}

.control
* hold-node noise spectrum while tracking
noise v(ha) vtone dec 20 1 1g
setplot previous
wrdata noise_hold.txt onoise_spectrum

* filter transfer, noise at the buffer output and at the filter node
ac dec 20 0.01 1meg
let hf = vm(out2) / vm(hold_src)
wrdata filter_ac.txt hf
noise v(out2) vhold dec 20 0.01 1meg
setplot previous
wrdata buffer_noise.txt onoise_spectrum
noise v(flt2) vhold dec 20 0.01 1meg
setplot previous
wrdata filter_noise.txt onoise_spectrum

* preamplifier gain at the tone frequency
ac lin 1 100k 100k
let gp = vm(p) / vm(tone_src)
print gp
.endc

.end
