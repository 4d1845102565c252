v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=in dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=clk dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=clkb dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=iref dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=range dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=pd dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=outn dir=out}
B 5 117.5 37.5 122.5 42.5 {name=ready dir=out}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 103 0 0 0.2 0.2 {}
T {in} -95 -57 0 0 0.2 0.2 {}
T {clk} -95 -37 0 0 0.2 0.2 {}
T {clkb} -95 -17 0 0 0.2 0.2 {}
T {iref} -95 3 0 0 0.2 0.2 {}
T {range} -95 23 0 0 0.2 0.2 {}
T {pd} -95 43 0 0 0.2 0.2 {}
T {outp} 95 -27 0 1 0.2 0.2 {}
T {outn} 95 -7 0 1 0.2 0.2 {}
T {ready} 95 33 0 1 0.2 0.2 {}
T {@symname} -30 -95 0 0 0.3 0.3 {}
T {@name} 105 -135 0 0 0.2 0.2 {}
