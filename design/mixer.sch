v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {NRZ passive mixer} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=p}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=clk}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=clkb}
C {opin.sym} -400 -100 0 0 {name=p6 lab=ha}
C {opin.sym} -400 -80 0 0 {name=p7 lab=hb}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=vmid}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=hrst}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=hrstb}
T {track switches} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNA l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l1 lab=p}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=ga}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=ha}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vss}
T {min L, NMOS-heavy: tau 4.1 ns at ss_cold mid-rail} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 80 0 0 {name=MPA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l5 lab=p}
C {lab_pin.sym} 380 80 0 0 {name=l6 lab=gab}
C {lab_pin.sym} 420 110 0 1 {name=l7 lab=ha}
C {lab_pin.sym} 420 80 0 1 {name=l8 lab=vdd}
T {narrower: its well and gate leak into the held node} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MNB l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l9 lab=p}
C {lab_pin.sym} -20 280 0 0 {name=l10 lab=gb}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=hb}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=vss}
T {same as path A} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 280 0 0 {name=MPB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l13 lab=p}
C {lab_pin.sym} 380 280 0 0 {name=l14 lab=gbb}
C {lab_pin.sym} 420 310 0 1 {name=l15 lab=hb}
C {lab_pin.sym} 420 280 0 1 {name=l16 lab=vdd}
T {same as path A} 460 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=CA model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l17 lab=ha}
C {lab_pin.sym} 1000 130 0 1 {name=l18 lab=vss}
T {50 fF hold} 1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CB model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l19 lab=hb}
C {lab_pin.sym} 1000 330 0 1 {name=l20 lab=vss}
T {50 fF hold} 1060 280 0 0 0.2 0.2 {}
T {reset to vmid} 1400 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 80 0 0 {name=MNRA l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l21 lab=vmid}
C {lab_pin.sym} 1380 80 0 0 {name=l22 lab=hrst}
C {lab_pin.sym} 1420 50 0 1 {name=l23 lab=ha}
C {lab_pin.sym} 1420 80 0 1 {name=l24 lab=vss}
T {W/L 1, min width: open gate at a rail} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 80 0 0 {name=MPRA l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 50 0 1 {name=l25 lab=vmid}
C {lab_pin.sym} 1780 80 0 0 {name=l26 lab=hrstb}
C {lab_pin.sym} 1820 110 0 1 {name=l27 lab=ha}
C {lab_pin.sym} 1820 80 0 1 {name=l28 lab=vdd}
T {W/L 1, min width} 1860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 280 0 0 {name=MNRB l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 310 0 1 {name=l29 lab=vmid}
C {lab_pin.sym} 1380 280 0 0 {name=l30 lab=hrst}
C {lab_pin.sym} 1420 250 0 1 {name=l31 lab=hb}
C {lab_pin.sym} 1420 280 0 1 {name=l32 lab=vss}
T {W/L 1} 1460 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 280 0 0 {name=MPRB l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 250 0 1 {name=l33 lab=vmid}
C {lab_pin.sym} 1780 280 0 0 {name=l34 lab=hrstb}
C {lab_pin.sym} 1820 310 0 1 {name=l35 lab=hb}
C {lab_pin.sym} 1820 280 0 1 {name=l36 lab=vdd}
T {W/L 1} 1860 260 0 0 0.2 0.2 {}
T {phase A} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPA1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=gab}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vdd}
T {opens on its clock edge, closes once the other phase is off} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPA1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=xb}
C {lab_pin.sym} 420 630 0 1 {name=l43 lab=gab}
C {lab_pin.sym} 420 600 0 1 {name=l44 lab=vdd}
T {} 460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MNA1a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l45 lab=na}
C {lab_pin.sym} -20 720 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 20 690 0 1 {name=l47 lab=gab}
C {lab_pin.sym} 20 720 0 1 {name=l48 lab=vss}
T {} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=MNA1b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l49 lab=na2}
C {lab_pin.sym} 380 720 0 0 {name=l50 lab=xb}
C {lab_pin.sym} 420 690 0 1 {name=l51 lab=na}
C {lab_pin.sym} 420 720 0 1 {name=l52 lab=vss}
T {} 460 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l54 lab=gab}
C {lab_pin.sym} 920 630 0 1 {name=l55 lab=ga}
C {lab_pin.sym} 920 600 0 1 {name=l56 lab=vdd}
T {drives the NMOS gate} 960 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 720 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 880 720 0 0 {name=l58 lab=gab}
C {lab_pin.sym} 920 690 0 1 {name=l59 lab=ga}
C {lab_pin.sym} 920 720 0 1 {name=l60 lab=vss}
T {} 960 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MPA3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1280 600 0 0 {name=l62 lab=ga}
C {lab_pin.sym} 1320 630 0 1 {name=l63 lab=xa}
C {lab_pin.sym} 1320 600 0 1 {name=l64 lab=vdd}
T {W/L 0.15/4 strong inversion: gap 6.6 to 13 ns} 1360 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 720 0 0 {name=MNA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 750 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1280 720 0 0 {name=l66 lab=ga}
C {lab_pin.sym} 1320 690 0 1 {name=l67 lab=xa}
C {lab_pin.sym} 1320 720 0 1 {name=l68 lab=vss}
T {} 1360 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 660 0 0 {name=CAd model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l69 lab=xa}
C {lab_pin.sym} 1700 690 0 1 {name=l70 lab=vss}
T {14 fF, sets the gap with the pull-up} 1760 640 0 0 0.2 0.2 {}
T {phase B} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPB1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l72 lab=clkb}
C {lab_pin.sym} 20 1030 0 1 {name=l73 lab=gbb}
C {lab_pin.sym} 20 1000 0 1 {name=l74 lab=vdd}
T {opens on its clock edge, closes once the other phase is off} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPB1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l76 lab=xa}
C {lab_pin.sym} 420 1030 0 1 {name=l77 lab=gbb}
C {lab_pin.sym} 420 1000 0 1 {name=l78 lab=vdd}
T {} 460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MNB1a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l79 lab=nb}
C {lab_pin.sym} -20 1120 0 0 {name=l80 lab=clkb}
C {lab_pin.sym} 20 1090 0 1 {name=l81 lab=gbb}
C {lab_pin.sym} 20 1120 0 1 {name=l82 lab=vss}
T {} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=MNB1b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1150 0 1 {name=l83 lab=nb2}
C {lab_pin.sym} 380 1120 0 0 {name=l84 lab=xa}
C {lab_pin.sym} 420 1090 0 1 {name=l85 lab=nb}
C {lab_pin.sym} 420 1120 0 1 {name=l86 lab=vss}
T {} 460 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l88 lab=gbb}
C {lab_pin.sym} 920 1030 0 1 {name=l89 lab=gb}
C {lab_pin.sym} 920 1000 0 1 {name=l90 lab=vdd}
T {drives the NMOS gate} 960 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1120 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1150 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 880 1120 0 0 {name=l92 lab=gbb}
C {lab_pin.sym} 920 1090 0 1 {name=l93 lab=gb}
C {lab_pin.sym} 920 1120 0 1 {name=l94 lab=vss}
T {} 960 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=MPB3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1280 1000 0 0 {name=l96 lab=gb}
C {lab_pin.sym} 1320 1030 0 1 {name=l97 lab=xb}
C {lab_pin.sym} 1320 1000 0 1 {name=l98 lab=vdd}
T {W/L 0.15/4 strong inversion: gap 6.6 to 13 ns} 1360 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1120 0 0 {name=MNB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1150 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1280 1120 0 0 {name=l100 lab=gb}
C {lab_pin.sym} 1320 1090 0 1 {name=l101 lab=xb}
C {lab_pin.sym} 1320 1120 0 1 {name=l102 lab=vss}
T {} 1360 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1060 0 0 {name=CBd model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 1 {name=l103 lab=xb}
C {lab_pin.sym} 1700 1090 0 1 {name=l104 lab=vss}
T {14 fF, sets the gap with the pull-up} 1760 1040 0 0 0.2 0.2 {}
T {wire loads} 0 1400 0 0 0.3 0.3 {}
C {capa.sym} 0 1500 0 0 {name=Cw1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 1470 0 1 {name=l105 lab=p}
C {lab_pin.sym} 0 1530 0 1 {name=l106 lab=vss}
C {capa.sym} 200 1500 0 0 {name=Cw2 value=3f lvs_ignore=open}
C {lab_pin.sym} 200 1470 0 1 {name=l107 lab=ha}
C {lab_pin.sym} 200 1530 0 1 {name=l108 lab=vss}
C {capa.sym} 400 1500 0 0 {name=Cw3 value=3f lvs_ignore=open}
C {lab_pin.sym} 400 1470 0 1 {name=l109 lab=hb}
C {lab_pin.sym} 400 1530 0 1 {name=l110 lab=vss}
C {capa.sym} 600 1500 0 0 {name=Cw4 value=1f lvs_ignore=open}
C {lab_pin.sym} 600 1470 0 1 {name=l111 lab=ga}
C {lab_pin.sym} 600 1530 0 1 {name=l112 lab=vss}
C {capa.sym} 800 1500 0 0 {name=Cw5 value=1f lvs_ignore=open}
C {lab_pin.sym} 800 1470 0 1 {name=l113 lab=gab}
C {lab_pin.sym} 800 1530 0 1 {name=l114 lab=vss}
C {capa.sym} 1000 1500 0 0 {name=Cw6 value=1f lvs_ignore=open}
C {lab_pin.sym} 1000 1470 0 1 {name=l115 lab=gb}
C {lab_pin.sym} 1000 1530 0 1 {name=l116 lab=vss}
C {capa.sym} 1200 1500 0 0 {name=Cw7 value=1f lvs_ignore=open}
C {lab_pin.sym} 1200 1470 0 1 {name=l117 lab=gbb}
C {lab_pin.sym} 1200 1530 0 1 {name=l118 lab=vss}
C {capa.sym} 1400 1500 0 0 {name=Cw8 value=1f lvs_ignore=open}
C {lab_pin.sym} 1400 1470 0 1 {name=l119 lab=xa}
C {lab_pin.sym} 1400 1530 0 1 {name=l120 lab=vss}
C {capa.sym} 1600 1500 0 0 {name=Cw9 value=1f lvs_ignore=open}
C {lab_pin.sym} 1600 1470 0 1 {name=l121 lab=xb}
C {lab_pin.sym} 1600 1530 0 1 {name=l122 lab=vss}
C {capa.sym} 1800 1500 0 0 {name=Cw10 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 1800 1470 0 1 {name=l300 lab=na}
C {lab_pin.sym} 1800 1530 0 1 {name=l301 lab=vss}
C {capa.sym} 2000 1500 0 0 {name=Cw11 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 2000 1470 0 1 {name=l302 lab=na2}
C {lab_pin.sym} 2000 1530 0 1 {name=l303 lab=vss}
C {capa.sym} 2200 1500 0 0 {name=Cw12 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 2200 1470 0 1 {name=l304 lab=nb}
C {lab_pin.sym} 2200 1530 0 1 {name=l305 lab=vss}
C {capa.sym} 2400 1500 0 0 {name=Cw13 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 2400 1470 0 1 {name=l306 lab=nb2}
C {lab_pin.sym} 2400 1530 0 1 {name=l307 lab=vss}
T {both switches open while the hold nodes are reset} 0 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPA1c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l201 lab=hrstb}
C {lab_pin.sym} 20 1430 0 1 {name=l202 lab=gab}
C {lab_pin.sym} 20 1400 0 1 {name=l203 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MNA1c l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l204 lab=vss}
C {lab_pin.sym} -20 1520 0 0 {name=l205 lab=hrstb}
C {lab_pin.sym} 20 1490 0 1 {name=l206 lab=na2}
C {lab_pin.sym} 20 1520 0 1 {name=l207 lab=vss}
T {third input of the phase A NAND; stack widened to 0.45 to keep the opening edge} 60 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPB1c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l209 lab=hrstb}
C {lab_pin.sym} 420 1430 0 1 {name=l210 lab=gbb}
C {lab_pin.sym} 420 1400 0 1 {name=l211 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1520 0 0 {name=MNB1c l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1550 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 380 1520 0 0 {name=l213 lab=hrstb}
C {lab_pin.sym} 420 1490 0 1 {name=l214 lab=nb2}
C {lab_pin.sym} 420 1520 0 1 {name=l215 lab=vss}
T {third input of the phase B NAND} 460 1500 0 0 0.2 0.2 {}
