* lockin_core
* Path B (tracking while clk is low) feeds outp, path A feeds outn.

.subckt lockin_core vdd vss in clk clkb iref range pd outp outn

* bias bank
xbias vdd vss iref range pd vmid rst rstb ib_pre ib_lpfa ib_lpfb ib_bufa ib_bufb bias

* preamplifier, loop closed at fb
xpre vdd vss in p p vmid ib_pre rst rstb preamp

* mixer
xmix vdd vss p clk clkb ha hb vmid rst rstb mixer

* filters in unity feedback
xlpfa vdd vss ha flta flta ib_lpfa vmid rst rstb lpf
xlpfb vdd vss hb fltb fltb ib_lpfb vmid rst rstb lpf

* output buffers
xbufa vdd vss flta outn outn ib_bufa outbuf
xbufb vdd vss fltb outp outp ib_bufb outbuf

* wire loads between blocks
cw_in in vss 20f
cw_p p vss 8f
cw_ha ha vss 4f
cw_hb hb vss 4f
cw_flta flta vss 4f
cw_fltb fltb vss 4f
cw_outp outp vss 15f
cw_outn outn vss 15f
cw_vmid vmid vss 40f
cw_rst rst vss 30f
cw_rstb rstb vss 30f
cw_ib_pre ib_pre vss 6f
cw_ib_lpfa ib_lpfa vss 6f
cw_ib_lpfb ib_lpfb vss 6f
cw_ib_bufa ib_bufa vss 6f
cw_ib_bufb ib_bufb vss 6f
cw_clk clk vss 10f
cw_clkb clkb vss 10f
.ends lockin_core
