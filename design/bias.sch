v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias bank} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=range}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=pd}
C {opin.sym} -400 -100 0 0 {name=p6 lab=vmid}
C {opin.sym} -400 -80 0 0 {name=p7 lab=rst}
C {opin.sym} -400 -60 0 0 {name=p8 lab=rstb}
C {opin.sym} -400 -40 0 0 {name=p9 lab=ib_pre}
C {opin.sym} -400 -20 0 0 {name=p10 lab=ib_lpfa}
C {opin.sym} -400 0 0 0 {name=p11 lab=ib_lpfb}
C {opin.sym} -400 20 0 0 {name=p12 lab=ib_bufa}
C {opin.sym} -400 40 0 0 {name=p13 lab=ib_bufb}
T {reference diode and sinks, cascoded} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNR1 l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l2 lab=vgn}
C {lab_pin.sym} 20 220 0 1 {name=l3 lab=vgn}
C {lab_pin.sym} 20 250 0 1 {name=l4 lab=vss}
T {one of four 0.25 uA units, IC 1} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNR2 l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l6 lab=vgn}
C {lab_pin.sym} 20 370 0 1 {name=l7 lab=vgn}
C {lab_pin.sym} 20 400 0 1 {name=l8 lab=vss}
T {one of four 0.25 uA units, IC 1} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MNR3 l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 580 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -20 550 0 0 {name=l10 lab=vgn}
C {lab_pin.sym} 20 520 0 1 {name=l11 lab=vgn}
C {lab_pin.sym} 20 550 0 1 {name=l12 lab=vss}
T {one of four 0.25 uA units, IC 1} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNR4 l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l14 lab=vgn}
C {lab_pin.sym} 20 670 0 1 {name=l15 lab=vgn}
C {lab_pin.sym} 20 700 0 1 {name=l16 lab=vss}
T {one of four 0.25 uA units, IC 1} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNRC l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=vgn}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 20 70 0 1 {name=l19 lab=iref}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=vss}
T {cascode diode, 4 sink cascodes wide} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNF l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l22 lab=vgn}
C {lab_pin.sym} 620 370 0 1 {name=l23 lab=nf}
C {lab_pin.sym} 620 400 0 1 {name=l24 lab=vss}
T {unit: 0.25 uA into the filter array} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNFC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l25 lab=nf}
C {lab_pin.sym} 580 250 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 620 220 0 1 {name=l27 lab=nfc}
C {lab_pin.sym} 620 250 0 1 {name=l28 lab=vss}
T {cascode: sink VDS equals the diode's, the model's gds is high} 660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNFS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l29 lab=nfc}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 620 70 0 1 {name=l31 lab=vgf}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=vss}
T {pd cut} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MNM l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 430 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1080 400 0 0 {name=l34 lab=vgn}
C {lab_pin.sym} 1120 370 0 1 {name=l35 lab=nm}
C {lab_pin.sym} 1120 400 0 1 {name=l36 lab=vss}
T {unit: 0.25 uA into the master diode} 1160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=MNMC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 280 0 1 {name=l37 lab=nm}
C {lab_pin.sym} 1080 250 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 1120 220 0 1 {name=l39 lab=nmc}
C {lab_pin.sym} 1120 250 0 1 {name=l40 lab=vss}
T {cascode: sink VDS equals the diode's, the model's gds is high} 1160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNMS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 130 0 1 {name=l41 lab=nmc}
C {lab_pin.sym} 1080 100 0 0 {name=l42 lab=pdb}
C {lab_pin.sym} 1120 70 0 1 {name=l43 lab=vgm}
C {lab_pin.sym} 1120 100 0 1 {name=l44 lab=vss}
T {pd cut} 1160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNC l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l46 lab=vgn}
C {lab_pin.sym} 1620 370 0 1 {name=l47 lab=nc}
C {lab_pin.sym} 1620 400 0 1 {name=l48 lab=vss}
T {half unit: 0.125 uA for the cascode bias} 1660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=MNCC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 280 0 1 {name=l49 lab=nc}
C {lab_pin.sym} 1580 250 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 1620 220 0 1 {name=l51 lab=ncc}
C {lab_pin.sym} 1620 250 0 1 {name=l52 lab=vss}
T {cascode: sink VDS equals the diode's, the model's gds is high} 1660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MNCS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l53 lab=ncc}
C {lab_pin.sym} 1580 100 0 0 {name=l54 lab=pdb}
C {lab_pin.sym} 1620 70 0 1 {name=l55 lab=vcas}
C {lab_pin.sym} 1620 100 0 1 {name=l56 lab=vss}
T {pd cut} 1660 80 0 0 0.2 0.2 {}
T {master mirror} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPM l=4u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=vgm}
C {lab_pin.sym} 20 930 0 1 {name=l59 lab=xm}
C {lab_pin.sym} 20 900 0 1 {name=l60 lab=vdd}
T {2.5x the buffer unit at 0.25 uA} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=MPMC l=1.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l61 lab=xm}
C {lab_pin.sym} -20 1050 0 0 {name=l62 lab=vcas}
C {lab_pin.sym} 20 1080 0 1 {name=l63 lab=vgm}
C {lab_pin.sym} 20 1050 0 1 {name=l64 lab=vdd}
T {cascode in the diode branch: its VSD equals the outputs'} 60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MPPRE l=4u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 480 900 0 0 {name=l66 lab=vgm}
C {lab_pin.sym} 520 930 0 1 {name=l67 lab=xpre}
C {lab_pin.sym} 520 900 0 1 {name=l68 lab=vdd}
T {0.5 uA, 5x unit} 560 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1050 0 0 {name=MPPREC l=1.25u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1020 0 1 {name=l69 lab=xpre}
C {lab_pin.sym} 480 1050 0 0 {name=l70 lab=vcas}
C {lab_pin.sym} 520 1080 0 1 {name=l71 lab=ib_pre}
C {lab_pin.sym} 520 1050 0 1 {name=l72 lab=vdd}
T {cascode, IC 0.5 like every cascode} 560 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MPBA l=4u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 980 900 0 0 {name=l74 lab=vgm}
C {lab_pin.sym} 1020 930 0 1 {name=l75 lab=xba}
C {lab_pin.sym} 1020 900 0 1 {name=l76 lab=vdd}
T {0.1 uA unit, IC 1.7} 1060 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1050 0 0 {name=MPBAC l=1.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 1 {name=l77 lab=xba}
C {lab_pin.sym} 980 1050 0 0 {name=l78 lab=vcas}
C {lab_pin.sym} 1020 1080 0 1 {name=l79 lab=ib_bufa}
C {lab_pin.sym} 1020 1050 0 1 {name=l80 lab=vdd}
T {cascode, IC 0.5 like every cascode} 1060 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MPBB l=4u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l82 lab=vgm}
C {lab_pin.sym} 1520 930 0 1 {name=l83 lab=xbb}
C {lab_pin.sym} 1520 900 0 1 {name=l84 lab=vdd}
T {0.1 uA unit} 1560 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1050 0 0 {name=MPBBC l=1.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1020 0 1 {name=l85 lab=xbb}
C {lab_pin.sym} 1480 1050 0 0 {name=l86 lab=vcas}
C {lab_pin.sym} 1520 1080 0 1 {name=l87 lab=ib_bufb}
C {lab_pin.sym} 1520 1050 0 1 {name=l88 lab=vdd}
T {cascode, IC 0.5 like every cascode} 1560 1030 0 0 0.2 0.2 {}
T {cascode bias} 2000 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MPCB l=10u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l90 lab=vcas}
C {lab_pin.sym} 2020 930 0 1 {name=l91 lab=vcas}
C {lab_pin.sym} 2020 900 0 1 {name=l92 lab=vdd}
T {W/L 1/25, strong inversion: unit VSD 0.17 to 0.2 V} 2060 880 0 0 0.2 0.2 {}
T {filter tail array, 4 units fixed and 80 switched by range} 0 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPFD l=8u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l94 lab=vgf}
C {lab_pin.sym} 20 1530 0 1 {name=l95 lab=vgf}
C {lab_pin.sym} 20 1500 0 1 {name=l96 lab=vdd}
T {four units of W/L 1/8 in one device: 62.5 nA each high, 3.0 nA low} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MPFS l=8u w=80u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l110 lab=vgf}
C {lab_pin.sym} 20 1730 0 1 {name=l111 lab=fsw}
C {lab_pin.sym} 20 1700 0 1 {name=l112 lab=vdd}
T {80 units of W/L 1/8 in one device, in on the low range; the mismatch scales with its area} 60 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1500 0 0 {name=MPRS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 1 {name=l393 lab=fsw}
C {lab_pin.sym} 2480 1500 0 0 {name=l394 lab=rangei}
C {lab_pin.sym} 2520 1530 0 1 {name=l395 lab=vgf}
C {lab_pin.sym} 2520 1500 0 1 {name=l396 lab=vdd}
T {range switch, on at range 0} 2560 1480 0 0 0.2 0.2 {}
T {filter outputs} 3000 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1500 0 0 {name=MPLA1 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l397 lab=vdd}
C {lab_pin.sym} 2980 1500 0 0 {name=l398 lab=vgf}
C {lab_pin.sym} 3020 1530 0 1 {name=l399 lab=xla}
C {lab_pin.sym} 3020 1500 0 1 {name=l400 lab=vdd}
T {two array units: 125 nA high, 5.95 nA low} 3060 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1650 0 0 {name=MPLA2 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1620 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 2980 1650 0 0 {name=l402 lab=vgf}
C {lab_pin.sym} 3020 1680 0 1 {name=l403 lab=xla}
C {lab_pin.sym} 3020 1650 0 1 {name=l404 lab=vdd}
T {two array units: 125 nA high, 5.95 nA low} 3060 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1950 0 0 {name=MPLAC l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1920 0 1 {name=l405 lab=xla}
C {lab_pin.sym} 2980 1950 0 0 {name=l406 lab=vcas}
C {lab_pin.sym} 3020 1980 0 1 {name=l407 lab=ib_lpfa}
C {lab_pin.sym} 3020 1950 0 1 {name=l408 lab=vdd}
T {cascode W/L 1: off 94 pA at ff_hot, 1.6 % of 5.95 nA} 3060 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1500 0 0 {name=MPLB1 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1470 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 3580 1500 0 0 {name=l410 lab=vgf}
C {lab_pin.sym} 3620 1530 0 1 {name=l411 lab=xlb}
C {lab_pin.sym} 3620 1500 0 1 {name=l412 lab=vdd}
T {two array units: 125 nA high, 5.95 nA low} 3660 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1650 0 0 {name=MPLB2 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1620 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} 3580 1650 0 0 {name=l414 lab=vgf}
C {lab_pin.sym} 3620 1680 0 1 {name=l415 lab=xlb}
C {lab_pin.sym} 3620 1650 0 1 {name=l416 lab=vdd}
T {two array units: 125 nA high, 5.95 nA low} 3660 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1950 0 0 {name=MPLBC l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1920 0 1 {name=l417 lab=xlb}
C {lab_pin.sym} 3580 1950 0 0 {name=l418 lab=vcas}
C {lab_pin.sym} 3620 1980 0 1 {name=l419 lab=ib_lpfb}
C {lab_pin.sym} 3620 1950 0 1 {name=l420 lab=vdd}
T {cascode W/L 1: off 94 pA at ff_hot, 1.6 % of 5.95 nA} 3660 1930 0 0 0.2 0.2 {}
T {power-down pull-ups} 4200 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 100 0 0 {name=MPD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 70 0 1 {name=l421 lab=vdd}
C {lab_pin.sym} 4180 100 0 0 {name=l422 lab=pdb}
C {lab_pin.sym} 4220 130 0 1 {name=l423 lab=vgf}
C {lab_pin.sym} 4220 100 0 1 {name=l424 lab=vdd}
T {off 0.1 nA at ff_hot, under 0.1 % of its diode} 4260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 250 0 0 {name=MPD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 220 0 1 {name=l425 lab=vdd}
C {lab_pin.sym} 4180 250 0 0 {name=l426 lab=pdb}
C {lab_pin.sym} 4220 280 0 1 {name=l427 lab=vgm}
C {lab_pin.sym} 4220 250 0 1 {name=l428 lab=vdd}
T {off 0.1 nA at ff_hot, under 0.1 % of its diode} 4260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 400 0 0 {name=MPD3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l429 lab=vdd}
C {lab_pin.sym} 4180 400 0 0 {name=l430 lab=pdb}
C {lab_pin.sym} 4220 430 0 1 {name=l431 lab=vcas}
C {lab_pin.sym} 4220 400 0 1 {name=l432 lab=vdd}
T {off 0.1 nA at ff_hot, under 0.1 % of its diode} 4260 380 0 0 0.2 0.2 {}
T {pd and range buffers} 4200 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 700 0 0 {name=MPP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 670 0 1 {name=l433 lab=vdd}
C {lab_pin.sym} 4180 700 0 0 {name=l434 lab=pd}
C {lab_pin.sym} 4220 730 0 1 {name=l435 lab=pdb}
C {lab_pin.sym} 4220 700 0 1 {name=l436 lab=vdd}
T {pd input} 4260 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 820 0 0 {name=MNP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 850 0 1 {name=l437 lab=vss}
C {lab_pin.sym} 4180 820 0 0 {name=l438 lab=pd}
C {lab_pin.sym} 4220 790 0 1 {name=l439 lab=pdb}
C {lab_pin.sym} 4220 820 0 1 {name=l440 lab=vss}
T {} 4260 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 700 0 0 {name=MPP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 670 0 1 {name=l441 lab=vdd}
C {lab_pin.sym} 4580 700 0 0 {name=l442 lab=pdb}
C {lab_pin.sym} 4620 730 0 1 {name=l443 lab=rst}
C {lab_pin.sym} 4620 700 0 1 {name=l444 lab=vdd}
T {drives 50 fF of reset gates} 4660 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 820 0 0 {name=MNP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 850 0 1 {name=l445 lab=vss}
C {lab_pin.sym} 4580 820 0 0 {name=l446 lab=pdb}
C {lab_pin.sym} 4620 790 0 1 {name=l447 lab=rst}
C {lab_pin.sym} 4620 820 0 1 {name=l448 lab=vss}
T {} 4660 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 700 0 0 {name=MPP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 670 0 1 {name=l449 lab=vdd}
C {lab_pin.sym} 4980 700 0 0 {name=l450 lab=rst}
C {lab_pin.sym} 5020 730 0 1 {name=l451 lab=rstb}
C {lab_pin.sym} 5020 700 0 1 {name=l452 lab=vdd}
T {drives 50 fF of reset gates} 5060 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 820 0 0 {name=MNP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 850 0 1 {name=l453 lab=vss}
C {lab_pin.sym} 4980 820 0 0 {name=l454 lab=rst}
C {lab_pin.sym} 5020 790 0 1 {name=l455 lab=rstb}
C {lab_pin.sym} 5020 820 0 1 {name=l456 lab=vss}
T {} 5060 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1000 0 0 {name=MPRG1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 970 0 1 {name=l457 lab=vdd}
C {lab_pin.sym} 4180 1000 0 0 {name=l458 lab=range}
C {lab_pin.sym} 4220 1030 0 1 {name=l459 lab=rangeb}
C {lab_pin.sym} 4220 1000 0 1 {name=l460 lab=vdd}
T {range input} 4260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1120 0 0 {name=MNRG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1150 0 1 {name=l461 lab=vss}
C {lab_pin.sym} 4180 1120 0 0 {name=l462 lab=range}
C {lab_pin.sym} 4220 1090 0 1 {name=l463 lab=rangeb}
C {lab_pin.sym} 4220 1120 0 1 {name=l464 lab=vss}
T {} 4260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1000 0 0 {name=MPRG2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 970 0 1 {name=l465 lab=vdd}
C {lab_pin.sym} 4580 1000 0 0 {name=l466 lab=rangeb}
C {lab_pin.sym} 4620 1030 0 1 {name=l467 lab=rangei}
C {lab_pin.sym} 4620 1000 0 1 {name=l468 lab=vdd}
T {} 4660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1120 0 0 {name=MNRG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1150 0 1 {name=l469 lab=vss}
C {lab_pin.sym} 4580 1120 0 0 {name=l470 lab=rangeb}
C {lab_pin.sym} 4620 1090 0 1 {name=l471 lab=rangei}
C {lab_pin.sym} 4620 1120 0 1 {name=l472 lab=vss}
T {} 4660 1100 0 0 0.2 0.2 {}
T {vmid divider, on in power-down} 7200 0 0 0 0.3 0.3 {}
T {each resistor is ten straight 92.3 um segments in series, 3 MOhm in all, because the layout} 7200 80 0 0 0.2 0.2 {}
T {interleaves the segments of RM1 and RM2, and LVS cannot match one bent device to straight ones} 7200 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 7200 250 0 0 {name=RM1_1 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 220 0 1 {name=l500 lab=vdd}
C {lab_pin.sym} 7200 280 0 1 {name=l501 lab=ra1}
C {sg13g2_pr/rhigh.sym} 7200 350 0 0 {name=RM1_2 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 320 0 1 {name=l502 lab=ra1}
C {lab_pin.sym} 7200 380 0 1 {name=l503 lab=ra2}
C {sg13g2_pr/rhigh.sym} 7200 450 0 0 {name=RM1_3 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 420 0 1 {name=l504 lab=ra2}
C {lab_pin.sym} 7200 480 0 1 {name=l505 lab=ra3}
C {sg13g2_pr/rhigh.sym} 7200 550 0 0 {name=RM1_4 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 520 0 1 {name=l506 lab=ra3}
C {lab_pin.sym} 7200 580 0 1 {name=l507 lab=ra4}
C {sg13g2_pr/rhigh.sym} 7200 650 0 0 {name=RM1_5 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 620 0 1 {name=l508 lab=ra4}
C {lab_pin.sym} 7200 680 0 1 {name=l509 lab=ra5}
C {sg13g2_pr/rhigh.sym} 7200 750 0 0 {name=RM1_6 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 720 0 1 {name=l510 lab=ra5}
C {lab_pin.sym} 7200 780 0 1 {name=l511 lab=ra6}
C {sg13g2_pr/rhigh.sym} 7200 850 0 0 {name=RM1_7 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 820 0 1 {name=l512 lab=ra6}
C {lab_pin.sym} 7200 880 0 1 {name=l513 lab=ra7}
C {sg13g2_pr/rhigh.sym} 7200 950 0 0 {name=RM1_8 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 920 0 1 {name=l514 lab=ra7}
C {lab_pin.sym} 7200 980 0 1 {name=l515 lab=ra8}
C {sg13g2_pr/rhigh.sym} 7200 1050 0 0 {name=RM1_9 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 1020 0 1 {name=l516 lab=ra8}
C {lab_pin.sym} 7200 1080 0 1 {name=l517 lab=ra9}
C {sg13g2_pr/rhigh.sym} 7200 1150 0 0 {name=RM1_10 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 1120 0 1 {name=l518 lab=ra9}
C {lab_pin.sym} 7200 1180 0 1 {name=l519 lab=vmid}
C {sg13g2_pr/rhigh.sym} 7500 250 0 0 {name=RM2_1 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 220 0 1 {name=l520 lab=vmid}
C {lab_pin.sym} 7500 280 0 1 {name=l521 lab=rb1}
C {sg13g2_pr/rhigh.sym} 7500 350 0 0 {name=RM2_2 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 320 0 1 {name=l522 lab=rb1}
C {lab_pin.sym} 7500 380 0 1 {name=l523 lab=rb2}
C {sg13g2_pr/rhigh.sym} 7500 450 0 0 {name=RM2_3 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 420 0 1 {name=l524 lab=rb2}
C {lab_pin.sym} 7500 480 0 1 {name=l525 lab=rb3}
C {sg13g2_pr/rhigh.sym} 7500 550 0 0 {name=RM2_4 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 520 0 1 {name=l526 lab=rb3}
C {lab_pin.sym} 7500 580 0 1 {name=l527 lab=rb4}
C {sg13g2_pr/rhigh.sym} 7500 650 0 0 {name=RM2_5 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 620 0 1 {name=l528 lab=rb4}
C {lab_pin.sym} 7500 680 0 1 {name=l529 lab=rb5}
C {sg13g2_pr/rhigh.sym} 7500 750 0 0 {name=RM2_6 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 720 0 1 {name=l530 lab=rb5}
C {lab_pin.sym} 7500 780 0 1 {name=l531 lab=rb6}
C {sg13g2_pr/rhigh.sym} 7500 850 0 0 {name=RM2_7 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 820 0 1 {name=l532 lab=rb6}
C {lab_pin.sym} 7500 880 0 1 {name=l533 lab=rb7}
C {sg13g2_pr/rhigh.sym} 7500 950 0 0 {name=RM2_8 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 920 0 1 {name=l534 lab=rb7}
C {lab_pin.sym} 7500 980 0 1 {name=l535 lab=rb8}
C {sg13g2_pr/rhigh.sym} 7500 1050 0 0 {name=RM2_9 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 1020 0 1 {name=l536 lab=rb8}
C {lab_pin.sym} 7500 1080 0 1 {name=l537 lab=rb9}
C {sg13g2_pr/rhigh.sym} 7500 1150 0 0 {name=RM2_10 w=0.5e-6 l=92.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 1120 0 1 {name=l538 lab=rb9}
C {lab_pin.sym} 7500 1180 0 1 {name=l539 lab=vss}
T {wire loads} 5500 600 0 0 0.3 0.3 {}
C {capa.sym} 5500 700 0 0 {name=Cw1 value=10f lvs_ignore=open}
C {lab_pin.sym} 5500 670 0 1 {name=l477 lab=vmid}
C {lab_pin.sym} 5500 730 0 1 {name=l478 lab=vss}
C {capa.sym} 5650 700 0 0 {name=Cw2 value=5f lvs_ignore=open}
C {lab_pin.sym} 5650 670 0 1 {name=l479 lab=vgf}
C {lab_pin.sym} 5650 730 0 1 {name=l480 lab=vss}
C {capa.sym} 5800 700 0 0 {name=Cw3 value=5f lvs_ignore=open}
C {lab_pin.sym} 5800 670 0 1 {name=l481 lab=fsw}
C {lab_pin.sym} 5800 730 0 1 {name=l482 lab=vss}
C {capa.sym} 5950 700 0 0 {name=Cw4 value=2f lvs_ignore=open}
C {lab_pin.sym} 5950 670 0 1 {name=l483 lab=vgm}
C {lab_pin.sym} 5950 730 0 1 {name=l484 lab=vss}
C {capa.sym} 6100 700 0 0 {name=Cw5 value=3f lvs_ignore=open}
C {lab_pin.sym} 6100 670 0 1 {name=l485 lab=vcas}
C {lab_pin.sym} 6100 730 0 1 {name=l486 lab=vss}
C {capa.sym} 6250 700 0 0 {name=Cw6 value=5f lvs_ignore=open}
C {lab_pin.sym} 6250 670 0 1 {name=l487 lab=ib_pre}
C {lab_pin.sym} 6250 730 0 1 {name=l488 lab=vss}
C {capa.sym} 6400 700 0 0 {name=Cw7 value=5f lvs_ignore=open}
C {lab_pin.sym} 6400 670 0 1 {name=l489 lab=ib_lpfa}
C {lab_pin.sym} 6400 730 0 1 {name=l490 lab=vss}
C {capa.sym} 6550 700 0 0 {name=Cw8 value=5f lvs_ignore=open}
C {lab_pin.sym} 6550 670 0 1 {name=l491 lab=ib_lpfb}
C {lab_pin.sym} 6550 730 0 1 {name=l492 lab=vss}
C {capa.sym} 6700 700 0 0 {name=Cw9 value=5f lvs_ignore=open}
C {lab_pin.sym} 6700 670 0 1 {name=l493 lab=ib_bufa}
C {lab_pin.sym} 6700 730 0 1 {name=l494 lab=vss}
C {capa.sym} 6850 700 0 0 {name=Cw10 value=5f lvs_ignore=open}
C {lab_pin.sym} 6850 670 0 1 {name=l495 lab=ib_bufb}
C {lab_pin.sym} 6850 730 0 1 {name=l496 lab=vss}
T {power-down ties of the cascode and array nodes} 4200 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1500 0 0 {name=MPD4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1470 0 1 {name=l540 lab=vdd}
C {lab_pin.sym} 4180 1500 0 0 {name=l541 lab=pdb}
C {lab_pin.sym} 4220 1530 0 1 {name=l542 lab=xm}
C {lab_pin.sym} 4220 1500 0 1 {name=l543 lab=vdd}
T {off 0.2 nA at ff_hot, under 0.2 % of its branch} 4260 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1650 0 0 {name=MPD5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1620 0 1 {name=l544 lab=vdd}
C {lab_pin.sym} 4180 1650 0 0 {name=l545 lab=pdb}
C {lab_pin.sym} 4220 1680 0 1 {name=l546 lab=xpre}
C {lab_pin.sym} 4220 1650 0 1 {name=l547 lab=vdd}
T {off 0.2 nA at ff_hot, under 0.2 % of its branch} 4260 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1800 0 0 {name=MPD6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1770 0 1 {name=l548 lab=vdd}
C {lab_pin.sym} 4180 1800 0 0 {name=l549 lab=pdb}
C {lab_pin.sym} 4220 1830 0 1 {name=l550 lab=xba}
C {lab_pin.sym} 4220 1800 0 1 {name=l551 lab=vdd}
T {off 0.2 nA at ff_hot, under 0.2 % of its branch} 4260 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1950 0 0 {name=MPD7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1920 0 1 {name=l552 lab=vdd}
C {lab_pin.sym} 4180 1950 0 0 {name=l553 lab=pdb}
C {lab_pin.sym} 4220 1980 0 1 {name=l554 lab=xbb}
C {lab_pin.sym} 4220 1950 0 1 {name=l555 lab=vdd}
T {off 0.2 nA at ff_hot, under 0.2 % of its branch} 4260 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2100 0 0 {name=MPD8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2070 0 1 {name=l556 lab=vdd}
C {lab_pin.sym} 4180 2100 0 0 {name=l557 lab=pdb}
C {lab_pin.sym} 4220 2130 0 1 {name=l558 lab=fsw}
C {lab_pin.sym} 4220 2100 0 1 {name=l559 lab=vdd}
T {off 0.2 nA at ff_hot into the 0.25 uA diode on the low range} 4260 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2250 0 0 {name=MPD9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2220 0 1 {name=l568 lab=tiea}
C {lab_pin.sym} 4180 2250 0 0 {name=l569 lab=pdb}
C {lab_pin.sym} 4220 2280 0 1 {name=l570 lab=xla}
C {lab_pin.sym} 4220 2250 0 1 {name=l571 lab=vdd}
T {two 0.15/10 in series: off 1.7 pA at ff_hot into the low-range tail} 4260 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2400 0 0 {name=MPD10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2370 0 1 {name=l572 lab=vdd}
C {lab_pin.sym} 4180 2400 0 0 {name=l573 lab=pdb}
C {lab_pin.sym} 4220 2430 0 1 {name=l574 lab=tiea}
C {lab_pin.sym} 4220 2400 0 1 {name=l575 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2550 0 0 {name=MPD11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2520 0 1 {name=l576 lab=tieb}
C {lab_pin.sym} 4180 2550 0 0 {name=l577 lab=pdb}
C {lab_pin.sym} 4220 2580 0 1 {name=l578 lab=xlb}
C {lab_pin.sym} 4220 2550 0 1 {name=l579 lab=vdd}
T {two 0.15/10 in series: off 1.7 pA at ff_hot into the low-range tail} 4260 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2700 0 0 {name=MPD12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2670 0 1 {name=l580 lab=vdd}
C {lab_pin.sym} 4180 2700 0 0 {name=l581 lab=pdb}
C {lab_pin.sym} 4220 2730 0 1 {name=l582 lab=tieb}
C {lab_pin.sym} 4220 2700 0 1 {name=l583 lab=vdd}
