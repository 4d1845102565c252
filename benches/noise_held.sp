noise_held: state of the noise circuit 4 ms after the power-down reset

.include noise_hold_circuit.spice

* power-down from zero for 1 ms, then released
vpd pd 0 pwl(0 {vdd} 1m {vdd} 1.000005m 0)

.control
* Start from zero with uic, so that no operating point is needed while the cells are
* unbiased.
tran 100n 5m 0 10u uic

* node voltages for the noise decks
wrnodev noise_held.ic
.endc

.end
