* lockin
.subckt lockin vdd vss in clk clkb iref range pd outp outn
xcore vdd vss in clk clkb iref range pd outp outn lockin_core
.ends lockin
