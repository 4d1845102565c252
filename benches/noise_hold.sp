noise_hold: preamplifier with path A tracking, both filters on the hold nodes, low range

.include noise_hold_circuit.spice
vpd pd 0 0

* The operating point fails with ss devices and bcs passives from the default start,
* so its search starts from the state that noise_held leaves.
.include noise_held.nodeset

.control
* hold-node noise spectrum while tracking
noise v(ha) vtone dec 20 1 1g
setplot previous
wrdata noise_hold.txt onoise_spectrum
.endc

.end
