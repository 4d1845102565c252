* lockin
.subckt lockin vdd vss in clkb clk iref range pd outp outn ready
.ends lockin
