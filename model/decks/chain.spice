* preamplifier, mixer and both filters with their buffers, as in lockin_core

xpre vdd 0 in p p vmid ib_pre pdrb ctl_low ctl_high ctl_low ctl_high ctl_low ctl_high preamp
xmix vdd 0 p clk clkb ha hb vmid hrst hrstb mixer
xlpfa vdd 0 ha flta flta ib_lpfa vmid hrst hrstb lpf
xlpfb vdd 0 hb fltb fltb ib_lpfb vmid hrst hrstb lpf
xbufa vdd 0 flta outn outn ib_bufa outbuf
xbufb vdd 0 fltb outp outp ib_bufb outbuf
cloadp outp 0 1p
cloadn outn 0 1p

* wire loads of lockin_core
cw_in in 0 20f
cw_p p 0 8f
cw_ha ha 0 4f
cw_hb hb 0 4f
cw_flta flta 0 4f
cw_fltb fltb 0 4f
cw_outp outp 0 15f
cw_outn outn 0 15f
cw_vmid vmid 0 40f
