v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lockin example: 2 mV tone through 10 kOhm, 100 kHz clocks, 1 pF loads} -700 -460 0 0 0.4 0.4 {}
T {The nets carry the names of the pins they meet, so that make symbol can match} -700 -420 0 0 0.25 0.25 {}
T {the X line against the .subckt line of lockin.} -700 -395 0 0 0.25 0.25 {}
C {lockin.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -120 -50 0 0 {name=l1 lab=in}
C {lab_pin.sym} -120 -30 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -120 -10 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} -120 10 0 0 {name=l4 lab=iref}
C {lab_pin.sym} -120 30 0 0 {name=l5 lab=range}
C {lab_pin.sym} -120 50 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 120 -20 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=outn}
C {lab_pin.sym} 120 40 0 1 {name=l9 lab=ready}
C {lab_pin.sym} 0 -140 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 0 140 0 0 {name=l11 lab=vss}
C {vsource.sym} -700 -250 0 0 {name=Vsup value=1.2}
C {lab_pin.sym} -700 -280 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -700 -220 0 0 {name=l13 lab=vss}
C {vsource.sym} -600 -250 0 0 {name=Vgnd value=0}
C {lab_pin.sym} -600 -280 0 0 {name=l14 lab=vss}
C {gnd.sym} -600 -220 0 0 {name=l114 lab=GND}
C {vsource.sym} -700 -50 0 0 {name=Vtone value="pulse(0.599 0.601 0 10n 10n 4.99u 10u)"}
C {lab_pin.sym} -700 -80 0 0 {name=l15 lab=tone}
C {lab_pin.sym} -700 -20 0 0 {name=l16 lab=vss}
C {res.sym} -600 -50 0 0 {name=Rtone value=10k m=1}
C {lab_pin.sym} -600 -80 0 0 {name=l17 lab=tone}
C {lab_pin.sym} -600 -20 0 0 {name=l18 lab=in}
C {vsource.sym} -500 -50 0 0 {name=Vclk value="pulse(0 1.2 0 5n 5n 4.995u 10u)"}
C {lab_pin.sym} -500 -80 0 0 {name=l19 lab=clk}
C {lab_pin.sym} -500 -20 0 0 {name=l20 lab=vss}
C {vsource.sym} -400 -50 0 0 {name=Vclkb value="pulse(1.2 0 0 5n 5n 4.995u 10u)"}
C {lab_pin.sym} -400 -80 0 0 {name=l21 lab=clkb}
C {lab_pin.sym} -400 -20 0 0 {name=l22 lab=vss}
C {isource.sym} -700 150 0 0 {name=Iref value=1u}
C {lab_pin.sym} -700 120 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -700 180 0 0 {name=l24 lab=iref}
C {vsource.sym} -600 150 0 0 {name=Vrange value=1.2}
C {lab_pin.sym} -600 120 0 0 {name=l25 lab=range}
C {lab_pin.sym} -600 180 0 0 {name=l26 lab=vss}
C {vsource.sym} -500 150 0 0 {name=Vpd value="pwl(0 1.2 200u 1.2 200.005u 0)"}
C {lab_pin.sym} -500 120 0 0 {name=l27 lab=pd}
C {lab_pin.sym} -500 180 0 0 {name=l28 lab=vss}
C {capa.sym} 300 100 0 0 {name=Cp value=1p m=1}
C {lab_pin.sym} 300 70 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 300 130 0 0 {name=l30 lab=vss}
C {capa.sym} 400 100 0 0 {name=Cn value=1p m=1}
C {lab_pin.sym} 400 70 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 400 130 0 0 {name=l32 lab=vss}
