v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {outbuf: unity-gain OTA for the ADC sampling load} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -600 -250 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -210 0 0 {name=p3 lab=in}
C {ipin.sym} -600 -190 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -170 0 0 {name=p5 lab=out}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=ib}
T {bias and tail} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MIB l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vss}
T {two 1 um fingers, 0.1 uA} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {four fingers, 0.23 uA, 0.18 V at ss_cold with in at vmid - 0.15 V} 40 -20 0 0 0.2 0.2 {}
T {input pair} 500 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=M1 l=3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l9 lab=xa}
C {lab_pin.sym} 480 -150 0 0 {name=l10 lab=in}
C {lab_pin.sym} 520 -120 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 520 -150 0 1 {name=l12 lab=vss}
T {WI, 18 um2: 2 mV offset sigma with the mirrors, 2 pA gate leakage at ff_hot} 540 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=xb}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 520 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=vss}
T {matched to M1} 540 -20 0 0 0.2 0.2 {}
T {PMOS mirrors, 1:1} 1000 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MPAD l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 980 -150 0 0 {name=l18 lab=xa}
C {lab_pin.sym} 1020 -120 0 1 {name=l19 lab=xa}
C {lab_pin.sym} 1020 -150 0 1 {name=l20 lab=vdd}
T {VSG near 0.4 V at ss_cold keeps M1 saturated at vmid + 0.15 V} 1040 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPAO l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=xa}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=out}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
T {sources into out} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=MPBD l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1480 -150 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 1520 -120 0 1 {name=l27 lab=xb}
C {lab_pin.sym} 1520 -150 0 1 {name=l28 lab=vdd}
T {matched to MPAD} 1540 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPBO l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 1520 30 0 1 {name=l31 lab=fb}
C {lab_pin.sym} 1520 0 0 1 {name=l32 lab=vdd}
T {feeds the fold mirror} 1540 -20 0 0 0.2 0.2 {}
T {fold mirror, thick oxide} 2000 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -150 0 0 {name=MFD l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 1 {name=l33 lab=fb}
C {lab_pin.sym} 1980 -150 0 0 {name=l34 lab=fb}
C {lab_pin.sym} 2020 -120 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2020 -150 0 1 {name=l36 lab=vss}
T {hv for its output resistance: thin-oxide NMOS gives a gain of only 30 here} 2040 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MFO l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1980 0 0 0 {name=l38 lab=fb}
C {lab_pin.sym} 2020 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l40 lab=vss}
T {36 um2 for matching} 2040 -20 0 0 0.2 0.2 {}
T {wire loads} 2500 -250 0 0 0.3 0.3 {}
C {capa.sym} 2500 -150 0 0 {name=CW1 value=5f lvs_ignore=open}
C {lab_pin.sym} 2500 -180 0 1 {name=l41 lab=out}
C {lab_pin.sym} 2500 -120 0 1 {name=l42 lab=vss}
C {capa.sym} 2620 -150 0 0 {name=CW2 value=2f lvs_ignore=open}
C {lab_pin.sym} 2620 -180 0 1 {name=l43 lab=xa}
C {lab_pin.sym} 2620 -120 0 1 {name=l44 lab=vss}
C {capa.sym} 2740 -150 0 0 {name=CW3 value=2f lvs_ignore=open}
C {lab_pin.sym} 2740 -180 0 1 {name=l45 lab=xb}
C {lab_pin.sym} 2740 -120 0 1 {name=l46 lab=vss}
C {capa.sym} 2860 -150 0 0 {name=CW4 value=2f lvs_ignore=open}
C {lab_pin.sym} 2860 -180 0 1 {name=l47 lab=fb}
C {lab_pin.sym} 2860 -120 0 1 {name=l48 lab=vss}
C {capa.sym} 2980 -150 0 0 {name=CW5 value=2f lvs_ignore=open}
C {lab_pin.sym} 2980 -180 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 2980 -120 0 1 {name=l50 lab=vss}
C {capa.sym} 3100 -150 0 0 {name=CW6 value=3f lvs_ignore=open}
C {lab_pin.sym} 3100 -180 0 1 {name=l51 lab=in}
C {lab_pin.sym} 3100 -120 0 1 {name=l52 lab=vss}
C {capa.sym} 3220 -150 0 0 {name=CW7 value=2f lvs_ignore=open}
C {lab_pin.sym} 3220 -180 0 1 {name=l53 lab=inn}
C {lab_pin.sym} 3220 -120 0 1 {name=l54 lab=vss}
