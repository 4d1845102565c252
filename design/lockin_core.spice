* lockin_core
* Path B (tracking while clk is low) feeds outp, path A feeds outn. pd powers the bias
* bank down and pulls the preamplifier's pbias to vdd; the other control lines come
* from the settle controller (prst: preamplifier reset, fol: follower, hrst: hold and
* filter reset with both mixer switches open, rcen: re-centring).

.subckt lockin_core vdd vss in clk clkb iref range pd prst prstb fol folb hrst hrstb rcen rcenb outp outn

* bias bank
xbias vdd vss iref range pd vmid pdr pdrb ib_pre ib_lpfa ib_lpfb ib_bufa ib_bufb bias

* preamplifier, loop closed at fb
xpre vdd vss in p p vmid ib_pre pdrb prst prstb fol folb rcen rcenb preamp

* mixer
xmix vdd vss p clk clkb ha hb vmid hrst hrstb mixer

* filters in unity feedback
xlpfa vdd vss ha flta flta ib_lpfa vmid hrst hrstb lpf
xlpfb vdd vss hb fltb fltb ib_lpfb vmid hrst hrstb lpf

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
cw_pdr pdr vss 2f
cw_pdrb pdrb vss 10f
cw_prst prst vss 15f
cw_prstb prstb vss 15f
cw_fol fol vss 15f
cw_folb folb vss 15f
cw_hrst hrst vss 30f
cw_hrstb hrstb vss 30f
cw_rcen rcen vss 10f
cw_rcenb rcenb vss 10f
cw_ib_pre ib_pre vss 6f
cw_ib_lpfa ib_lpfa vss 6f
cw_ib_lpfb ib_lpfb vss 6f
cw_ib_bufa ib_bufa vss 6f
cw_ib_bufb ib_bufb vss 6f
cw_clk clk vss 10f
cw_clkb clkb vss 10f
.ends lockin_core
