* preamplifier output just after the follower phase
* Appended to a wake deck of lockin, after its own control block.

.save v(xdut.fol)
.csparam fol_mid={vdd / 2} follow_from={t_rel}

.control
* Look only after the release, because fol also crosses the threshold while the
* supply ramps.
meas tran follow_end_s when v(xdut.fol)=$&fol_mid fall=1 from=$&follow_from

* average 1 to 2 us after fol falls, before re-centring has moved the output
let follow_end_us = follow_end_s * 1e6
let after_start = follow_end_s + 1u
let after_stop = follow_end_s + 2u
let follow_err = v(xdut.xcore.p) - v(xdut.xcore.vmid)
meas tran follow_avg avg follow_err from=$&after_start to=$&after_stop
let preamp_out_err_follow_mv = 1000 * follow_avg
print follow_end_us preamp_out_err_follow_mv
.endc
