* lockin
* The settle controller and the ready output join this level later; until then
* pd drives the resets and range drives the bias bank directly.

.include lockin_core.spice

.subckt lockin vdd vss in clk clkb iref range pd outp outn
xcore vdd vss in clk clkb iref range pd outp outn lockin_core
.ends lockin
