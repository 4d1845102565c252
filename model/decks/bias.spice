* supply, reference, bias bank and idle control levels

* supply and reference from its own supply
vsup vdd 0 {vdd}
viref_sup iref_sup 0 {vdd}
iiref iref_sup iref 1u
riref iref_sup iref 100meg
vpd pd 0 0

* range through 1 kOhm, high unless a deck alters it
vrange range_src 0 {vdd}
rrange range_src range 1k
xbias vdd 0 iref range pd vmid pdr pdrb ib_pre ib_lpfa ib_lpfb ib_bufa ib_bufb bias

* levels for control lines that stay idle
vctl_low ctl_low 0 0
vctl_high ctl_high 0 {vdd}
