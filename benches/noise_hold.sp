noise_hold: preamplifier with path A tracking, both filters on the hold nodes, low range

vsup vdd 0 {vdd}
vpd pd 0 0
vrange range 0 0
viref_sup iref_sup 0 {vdd}
iiref iref_sup iref 1u
xbias vdd 0 iref range pd vmid rst rstb ib_pre ib_lpfa ib_lpfb ib_bufa ib_bufb bias

vtone tone_src 0 dc {vdd/2} ac 1
rtone tone_src in 10k
xpre vdd 0 in p p vmid ib_pre rst rstb preamp
vclk clk 0 {vdd}
vclkb clkb 0 0
xmix vdd 0 p clk clkb ha hb vmid rst rstb mixer
xlpfa vdd 0 ha flta flta ib_lpfa vmid rst rstb lpf
xlpfb vdd 0 hb fltb fltb ib_lpfb vmid rst rstb lpf

* Hold node B has no DC path but leakage while clk is high, which stops the operating
* point at ss_cold, so a noiseless 1 GOhm ties it to vmid.
rhb hb vmid 1g noisy=0

.nodeset v(p)={vdd/2} v(ha)={vdd/2} v(hb)={vdd/2} v(flta)={vdd/2} v(fltb)={vdd/2}

.control
* hold-node noise spectrum while tracking
noise v(ha) vtone dec 20 1 1g
setplot previous
wrdata noise_hold.txt onoise_spectrum

* preamplifier gain at the tone frequency
ac lin 1 100k 100k
let preamp_gain = vm(p) / vm(tone_src)
print preamp_gain

* preamplifier input noise at 100 kHz, the source resistor made silent
alter rtone noisy=0
noise v(p) vtone lin 3 99k 101k
setplot previous
let preamp_noise_nv = 1e9 * inoise_spectrum[1]
print preamp_noise_nv
.endc

.end
