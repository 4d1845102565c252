stability_preamp_held: state of the preamplifier loop 4 ms after the power-down reset

.include stability_preamp_loop.spice

* power-down from zero for 1 ms, then released
vpd pd 0 pwl(0 {vdd} 1m {vdd} 1.000005m 0)

.control
* Start from zero with uic, so that no operating point is needed while the cells are
* unbiased. The loop settles with its high-pass time constant, under 0.7 ms.
tran 100n 5m 0 10u uic

* preamplifier output from vmid at the end
let out_err = v(p) - v(vmid)
meas tran held_out_err find out_err at=5m
let preamp_held_err_mv = 1000 * held_out_err
print preamp_held_err_mv

* node voltages for the loop-gain deck
wrnodev preamp_held.ic
.endc

.end
