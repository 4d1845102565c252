noise_preamp: preamplifier gain and input noise at the tone frequency, path A tracking

.include noise_hold_circuit.spice
vpd pd 0 0

* The operating point fails with ss devices and bcs passives from the default start,
* so its search starts from the state that noise_held leaves.
.include noise_held.nodeset

* The source resistor is silent, so the input noise is the preamplifier's own.
* The gain is output over input-referred noise, because an .ac after a .noise needs an
* operating point of its own, which failed with ss devices and bcs passives.
.control
alter rtone noisy=0
noise v(p) vtone lin 3 99k 101k
setplot previous
let preamp_gain = onoise_spectrum[1] / inoise_spectrum[1]
let preamp_noise_nv = 1e9 * inoise_spectrum[1]
print preamp_gain preamp_noise_nv
.endc

.end
