v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {preamp} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -800 0 0 {name=p100 lab=vdd}
C {iopin.sym} -400 -780 0 0 {name=p101 lab=vss}
C {ipin.sym} -400 -760 0 0 {name=p102 lab=in}
C {opin.sym} -400 -740 0 0 {name=p103 lab=out}
C {ipin.sym} -400 -720 0 0 {name=p104 lab=fb}
C {ipin.sym} -400 -700 0 0 {name=p105 lab=vmid}
C {ipin.sym} -400 -680 0 0 {name=p106 lab=ib}
C {ipin.sym} -400 -660 0 0 {name=p107 lab=pdb}
C {ipin.sym} -400 -640 0 0 {name=p108 lab=prst}
C {ipin.sym} -400 -620 0 0 {name=p109 lab=prstb}
C {ipin.sym} -400 -600 0 0 {name=p110 lab=fol}
C {ipin.sym} -400 -580 0 0 {name=p111 lab=folb}
C {ipin.sym} -400 -560 0 0 {name=p112 lab=rcen}
C {ipin.sym} -400 -540 0 0 {name=p113 lab=rcenb}
T {bias} -400 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MB1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=p1 lab=ib}
C {lab_pin.sym} -220 -200 0 0 {name=p2 lab=ib}
C {lab_pin.sym} -180 -170 0 1 {name=p3 lab=vss}
C {lab_pin.sym} -180 -200 0 1 {name=p4 lab=vss}
T {ib diode, unit of the tail} -140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -350 0 0 {name=MB2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -380 0 1 {name=p5 lab=pbias}
C {lab_pin.sym} -220 -350 0 0 {name=p6 lab=ib}
C {lab_pin.sym} -180 -320 0 1 {name=p7 lab=vss}
C {lab_pin.sym} -180 -350 0 1 {name=p8 lab=vss}
T {0.13 uA to the PMOS diode} -140 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -350 0 0 {name=MB3 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -380 0 1 {name=p9 lab=vcp}
C {lab_pin.sym} -520 -350 0 0 {name=p10 lab=ib}
C {lab_pin.sym} -480 -320 0 1 {name=p11 lab=vss}
C {lab_pin.sym} -480 -350 0 1 {name=p12 lab=vss}
T {80 nA for the PMOS cascode gate} -440 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -650 0 0 {name=MB4 l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -680 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} -220 -650 0 0 {name=p14 lab=pbias}
C {lab_pin.sym} -180 -620 0 1 {name=p15 lab=pbias}
C {lab_pin.sym} -180 -650 0 1 {name=p16 lab=vdd}
T {PMOS diode, unit of the sources} -140 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -650 0 0 {name=MB5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -680 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} -520 -650 0 0 {name=p18 lab=vcp}
C {lab_pin.sym} -480 -620 0 1 {name=p19 lab=vcp}
C {lab_pin.sym} -480 -650 0 1 {name=p20 lab=vdd}
T {narrow diode: 0.24 V across MP1, MP2} -440 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -650 0 0 {name=MB6 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -680 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} -820 -650 0 0 {name=p22 lab=pbias}
C {lab_pin.sym} -780 -620 0 1 {name=p23 lab=vcn}
C {lab_pin.sym} -780 -650 0 1 {name=p24 lab=vdd}
T {3/4 of MB4: 75 nA for vcn} -740 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -350 0 0 {name=MB7 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -380 0 1 {name=p25 lab=vcn}
C {lab_pin.sym} -820 -350 0 0 {name=p26 lab=vcn}
C {lab_pin.sym} -780 -320 0 1 {name=p27 lab=n7}
C {lab_pin.sym} -780 -350 0 1 {name=p28 lab=vss}
T {diode stack top: 0.25 V across MN3, MN4} -740 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -200 0 0 {name=MB8 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -230 0 1 {name=p29 lab=n7}
C {lab_pin.sym} -820 -200 0 0 {name=p30 lab=vcn}
C {lab_pin.sym} -780 -170 0 1 {name=p31 lab=vss}
C {lab_pin.sym} -780 -200 0 1 {name=p32 lab=vss}
T {diode stack bottom} -740 -210 0 0 0.2 0.2 {}
T {folded-cascode OTA} 300 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MP1 l=6u w=1u ng=1 m=13 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -830 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} 280 -800 0 0 {name=p34 lab=pbias}
C {lab_pin.sym} 320 -770 0 1 {name=p35 lab=foldl}
C {lab_pin.sym} 320 -800 0 1 {name=p36 lab=vdd}
T {13 units of MB4: 1.8 uA, IC 3.5 for headroom} 360 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -800 0 0 {name=MP2 l=6u w=1u ng=1 m=13 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -830 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 680 -800 0 0 {name=p38 lab=pbias}
C {lab_pin.sym} 720 -770 0 1 {name=p39 lab=foldr}
C {lab_pin.sym} 720 -800 0 1 {name=p40 lab=vdd}
T {13 units of MB4: 1.8 uA, IC 3.5 for headroom} 760 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -650 0 0 {name=MP3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -680 0 1 {name=p41 lab=foldl}
C {lab_pin.sym} 280 -650 0 0 {name=p42 lab=vcp}
C {lab_pin.sym} 320 -620 0 1 {name=p43 lab=mirror}
C {lab_pin.sym} 320 -650 0 1 {name=p44 lab=vdd}
T {cascode, wide and long: WI at 0.3 uA} 360 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -650 0 0 {name=MP4 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -680 0 1 {name=p45 lab=foldr}
C {lab_pin.sym} 680 -650 0 0 {name=p46 lab=vcp}
C {lab_pin.sym} 720 -620 0 1 {name=p47 lab=out}
C {lab_pin.sym} 720 -650 0 1 {name=p48 lab=vdd}
T {cascode, wide and long: WI at 0.3 uA} 760 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -450 0 0 {name=MN1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=p49 lab=mirror}
C {lab_pin.sym} 280 -450 0 0 {name=p50 lab=vcn}
C {lab_pin.sym} 320 -420 0 1 {name=p51 lab=srcl}
C {lab_pin.sym} 320 -450 0 1 {name=p52 lab=vss}
T {cascode, wide and long: WI at 0.3 uA} 360 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -450 0 0 {name=MN2 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -480 0 1 {name=p53 lab=out}
C {lab_pin.sym} 680 -450 0 0 {name=p54 lab=vcn}
C {lab_pin.sym} 720 -420 0 1 {name=p55 lab=srcr}
C {lab_pin.sym} 720 -450 0 1 {name=p56 lab=vss}
T {cascode, wide and long: WI at 0.3 uA} 760 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MN3 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=p57 lab=srcl}
C {lab_pin.sym} 280 -300 0 0 {name=p58 lab=mirror}
C {lab_pin.sym} 320 -270 0 1 {name=p59 lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=p60 lab=vss}
T {thick oxide: its VGS of 0.49 to 0.65 V saturates MN1 and MN3} 360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=MN4 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=p61 lab=srcr}
C {lab_pin.sym} 680 -300 0 0 {name=p62 lab=mirror}
C {lab_pin.sym} 720 -270 0 1 {name=p63 lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=p64 lab=vss}
T {mirror image of MN3} 760 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -650 0 0 {name=MI1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -680 0 1 {name=p65 lab=foldl}
C {lab_pin.sym} 1080 -650 0 0 {name=p66 lab=inp}
C {lab_pin.sym} 1120 -620 0 1 {name=p67 lab=tail}
C {lab_pin.sym} 1120 -650 0 1 {name=p68 lab=vss}
T {WI at 1.5 uA, 8 um2: flicker against gate leakage} 1160 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=MI2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=p69 lab=foldr}
C {lab_pin.sym} 1080 -500 0 0 {name=p70 lab=inn}
C {lab_pin.sym} 1120 -470 0 1 {name=p71 lab=tail}
C {lab_pin.sym} 1120 -500 0 1 {name=p72 lab=vss}
T {WI at 1.5 uA, 8 um2: flicker against gate leakage} 1160 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MT l=4u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=p73 lab=tail}
C {lab_pin.sym} 1080 -300 0 0 {name=p74 lab=ib}
C {lab_pin.sym} 1120 -270 0 1 {name=p75 lab=vss}
C {lab_pin.sym} 1120 -300 0 1 {name=p76 lab=vss}
T {6 units of MB1: 3.0 uA, no cascode} 1160 -310 0 0 0.2 0.2 {}
T {feedback} 1600 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -800 0 0 {name=CIN model=cap_cmim w=8e-6 l=8e-6 m=45 spiceprefix=X}
C {lab_pin.sym} 1600 -830 0 1 {name=p77 lab=inn}
C {lab_pin.sym} 1600 -770 0 1 {name=p78 lab=in}
T {45 units of CF: the stacks and clamp add 6 fF across CF, so the gain is about 42} 1640 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -650 0 0 {name=CF model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -680 0 1 {name=p79 lab=inn}
C {lab_pin.sym} 1600 -620 0 1 {name=p80 lab=fb}
T {unit, 97 fF, bottom plate on fb} 1640 -660 0 0 0.2 0.2 {}
T {pseudo-resistor bias} -400 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 200 0 0 {name=MB9 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=p81 lab=vdd}
C {lab_pin.sym} -220 200 0 0 {name=p82 lab=pbias}
C {lab_pin.sym} -180 230 0 1 {name=p83 lab=nrep}
C {lab_pin.sym} -180 200 0 1 {name=p84 lab=vdd}
T {80 nA from pbias, W 1 like MB4} -140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 350 0 0 {name=MB10 l=10u w=0.15u ng=1 m=39 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 320 0 1 {name=p85 lab=nrep}
C {lab_pin.sym} -220 350 0 0 {name=p86 lab=nrep}
C {lab_pin.sym} -180 380 0 1 {name=p87 lab=vss}
C {lab_pin.sym} -180 350 0 1 {name=p88 lab=vss}
T {39 units: 2 nA a unit, off 4 % at ff_hot} -140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 350 0 0 {name=MB11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 320 0 1 {name=p89 lab=gmid}
C {lab_pin.sym} -520 350 0 0 {name=p90 lab=nrep}
C {lab_pin.sym} -480 380 0 1 {name=p91 lab=vss}
C {lab_pin.sym} -480 350 0 1 {name=p92 lab=vss}
T {one unit: 2 nA into the vmid replica} -440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 350 0 0 {name=MB12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 320 0 1 {name=p93 lab=gfb}
C {lab_pin.sym} -820 350 0 0 {name=p94 lab=nrep}
C {lab_pin.sym} -780 380 0 1 {name=p95 lab=vss}
C {lab_pin.sym} -780 350 0 1 {name=p96 lab=vss}
T {one unit: 2 nA into the fb replica} -740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 550 0 0 {name=MQ1 l=10u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 520 0 1 {name=p97 lab=vmid}
C {lab_pin.sym} -520 550 0 0 {name=p98 lab=gmid}
C {lab_pin.sym} -480 580 0 1 {name=p99 lab=gmid}
C {lab_pin.sym} -480 550 0 1 {name=p100 lab=vmid}
T {64 stack units: 256 to 1 against a stack} -440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 550 0 0 {name=MQ2 l=10u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 520 0 1 {name=p101 lab=fb}
C {lab_pin.sym} -820 550 0 0 {name=p102 lab=gfb}
C {lab_pin.sym} -780 580 0 1 {name=p103 lab=gfb}
C {lab_pin.sym} -780 550 0 1 {name=p104 lab=fb}
T {64 units: gate follows fb} -740 540 0 0 0.2 0.2 {}
T {power-down tie} -1200 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 200 0 0 {name=MD1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 170 0 1 {name=p105 lab=vdd}
C {lab_pin.sym} -1120 200 0 0 {name=p106 lab=pdb}
C {lab_pin.sym} -1080 230 0 1 {name=p107 lab=pbias}
C {lab_pin.sym} -1080 200 0 1 {name=p108 lab=vdd}
T {pbias to vdd in power-down} -1040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=MRN1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=p109 lab=mrn1}
C {lab_pin.sym} 1580 -500 0 0 {name=p110 lab=gfm}
C {lab_pin.sym} 1620 -470 0 1 {name=p111 lab=inn}
C {lab_pin.sym} 1620 -500 0 1 {name=p112 lab=inn}
T {4 in series, well at inn, gate on the mean-following gfm} 1660 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -370 0 0 {name=MRN2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -400 0 1 {name=p113 lab=mrn2}
C {lab_pin.sym} 1580 -370 0 0 {name=p114 lab=gfm}
C {lab_pin.sym} 1620 -340 0 1 {name=p115 lab=mrn1}
C {lab_pin.sym} 1620 -370 0 1 {name=p116 lab=inn}
T {stack} 1660 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -240 0 0 {name=MRN3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=p117 lab=mrn3}
C {lab_pin.sym} 1580 -240 0 0 {name=p118 lab=gfm}
C {lab_pin.sym} 1620 -210 0 1 {name=p119 lab=mrn2}
C {lab_pin.sym} 1620 -240 0 1 {name=p120 lab=inn}
T {stack} 1660 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -110 0 0 {name=MRN4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -140 0 1 {name=p121 lab=prf}
C {lab_pin.sym} 1580 -110 0 0 {name=p122 lab=gfm}
C {lab_pin.sym} 1620 -80 0 1 {name=p123 lab=mrn3}
C {lab_pin.sym} 1620 -110 0 1 {name=p124 lab=inn}
T {stack} 1660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 350 0 0 {name=MRF1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 320 0 1 {name=p125 lab=mrf1}
C {lab_pin.sym} 1580 350 0 0 {name=p126 lab=gfb}
C {lab_pin.sym} 1620 380 0 1 {name=p127 lab=fb}
C {lab_pin.sym} 1620 350 0 1 {name=p128 lab=fb}
T {mirror image on the fb side} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MRF2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=p129 lab=mrf2}
C {lab_pin.sym} 1580 480 0 0 {name=p130 lab=gfb}
C {lab_pin.sym} 1620 510 0 1 {name=p131 lab=mrf1}
C {lab_pin.sym} 1620 480 0 1 {name=p132 lab=fb}
T {stack} 1660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 610 0 0 {name=MRF3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 580 0 1 {name=p133 lab=mrf3}
C {lab_pin.sym} 1580 610 0 0 {name=p134 lab=gfb}
C {lab_pin.sym} 1620 640 0 1 {name=p135 lab=mrf2}
C {lab_pin.sym} 1620 610 0 1 {name=p136 lab=fb}
T {stack} 1660 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 740 0 0 {name=MRF4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 710 0 1 {name=p137 lab=prf}
C {lab_pin.sym} 1580 740 0 0 {name=p138 lab=gfb}
C {lab_pin.sym} 1620 770 0 1 {name=p139 lab=mrf3}
C {lab_pin.sym} 1620 740 0 1 {name=p140 lab=fb}
T {stack} 1660 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1150 0 0 {name=MC1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1120 0 1 {name=p141 lab=fb}
C {lab_pin.sym} 1580 1150 0 0 {name=p142 lab=gmid}
C {lab_pin.sym} 1620 1180 0 1 {name=p143 lab=inn}
C {lab_pin.sym} 1620 1150 0 1 {name=p144 lab=fb}
T {clamp, on beyond 0.2 V: gives .op a path} 1660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1300 0 0 {name=MC2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=p145 lab=inn}
C {lab_pin.sym} 1580 1300 0 0 {name=p146 lab=gfb}
C {lab_pin.sym} 1620 1330 0 1 {name=p147 lab=fb}
C {lab_pin.sym} 1620 1300 0 1 {name=p148 lab=inn}
T {mirror image of MC1} 1660 1290 0 0 0.2 0.2 {}
T {vmid filter} 2100 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -800 0 0 {name=MRM1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -830 0 1 {name=p149 lab=mrm1}
C {lab_pin.sym} 2080 -800 0 0 {name=p150 lab=gmid}
C {lab_pin.sym} 2120 -770 0 1 {name=p151 lab=vmid}
C {lab_pin.sym} 2120 -800 0 1 {name=p152 lab=vmid}
T {same stack as MRN: cancels gate leakage} 2160 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -670 0 0 {name=MRM2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -700 0 1 {name=p153 lab=mrm2}
C {lab_pin.sym} 2080 -670 0 0 {name=p154 lab=gmid}
C {lab_pin.sym} 2120 -640 0 1 {name=p155 lab=mrm1}
C {lab_pin.sym} 2120 -670 0 1 {name=p156 lab=vmid}
T {stack} 2160 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -540 0 0 {name=MRM3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -570 0 1 {name=p157 lab=mrm3}
C {lab_pin.sym} 2080 -540 0 0 {name=p158 lab=gmid}
C {lab_pin.sym} 2120 -510 0 1 {name=p159 lab=mrm2}
C {lab_pin.sym} 2120 -540 0 1 {name=p160 lab=vmid}
T {stack} 2160 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -410 0 0 {name=MRM4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -440 0 1 {name=p161 lab=prm}
C {lab_pin.sym} 2080 -410 0 0 {name=p162 lab=gmid}
C {lab_pin.sym} 2120 -380 0 1 {name=p163 lab=mrm3}
C {lab_pin.sym} 2120 -410 0 1 {name=p164 lab=vmid}
T {stack} 2160 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MRP1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=p165 lab=mrp1}
C {lab_pin.sym} 2080 0 0 0 {name=p166 lab=gmid}
C {lab_pin.sym} 2120 30 0 1 {name=p167 lab=inp}
C {lab_pin.sym} 2120 0 0 1 {name=p168 lab=inp}
T {mirror image on the inp side} 2160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 130 0 0 {name=MRP2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 100 0 1 {name=p169 lab=mrp2}
C {lab_pin.sym} 2080 130 0 0 {name=p170 lab=gmid}
C {lab_pin.sym} 2120 160 0 1 {name=p171 lab=mrp1}
C {lab_pin.sym} 2120 130 0 1 {name=p172 lab=inp}
T {stack} 2160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MRP3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=p173 lab=mrp3}
C {lab_pin.sym} 2080 260 0 0 {name=p174 lab=gmid}
C {lab_pin.sym} 2120 290 0 1 {name=p175 lab=mrp2}
C {lab_pin.sym} 2120 260 0 1 {name=p176 lab=inp}
T {stack} 2160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 390 0 0 {name=MRP4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 360 0 1 {name=p177 lab=prm}
C {lab_pin.sym} 2080 390 0 0 {name=p178 lab=gmid}
C {lab_pin.sym} 2120 420 0 1 {name=p179 lab=mrp3}
C {lab_pin.sym} 2120 390 0 1 {name=p180 lab=inp}
T {stack} 2160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 950 0 0 {name=MC3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 920 0 1 {name=p181 lab=vmid}
C {lab_pin.sym} 2080 950 0 0 {name=p182 lab=inp}
C {lab_pin.sym} 2120 980 0 1 {name=p183 lab=inp}
C {lab_pin.sym} 2120 950 0 1 {name=p184 lab=vmid}
T {diode clamp, no swing here} 2160 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1100 0 0 {name=MC4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=p185 lab=inp}
C {lab_pin.sym} 2080 1100 0 0 {name=p186 lab=vmid}
C {lab_pin.sym} 2120 1130 0 1 {name=p187 lab=vmid}
C {lab_pin.sym} 2120 1100 0 1 {name=p188 lab=inp}
T {mirror image of MC3} 2160 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1300 0 0 {name=CDEC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 1 {name=p189 lab=inp}
C {lab_pin.sym} 2100 1330 0 1 {name=p190 lab=vss}
T {2.4 pF, over 2 pF at cap_wcs} 2140 1290 0 0 0.2 0.2 {}
T {reset} 2600 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -800 0 0 {name=MS1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -830 0 1 {name=p191 lab=inn}
C {lab_pin.sym} 2580 -800 0 0 {name=p192 lab=prst}
C {lab_pin.sym} 2620 -770 0 1 {name=p193 lab=vmid}
C {lab_pin.sym} 2620 -800 0 1 {name=p194 lab=vss}
T {W/L 1: off gate at a rail} 2660 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -670 0 0 {name=MS2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -700 0 1 {name=p195 lab=vmid}
C {lab_pin.sym} 2580 -670 0 0 {name=p196 lab=prstb}
C {lab_pin.sym} 2620 -640 0 1 {name=p197 lab=inn}
C {lab_pin.sym} 2620 -670 0 1 {name=p198 lab=vdd}
T {W/L 1: off gate at a rail} 2660 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -500 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -530 0 1 {name=p199 lab=inp}
C {lab_pin.sym} 2580 -500 0 0 {name=p200 lab=fol}
C {lab_pin.sym} 2620 -470 0 1 {name=p201 lab=vmid}
C {lab_pin.sym} 2620 -500 0 1 {name=p202 lab=vss}
T {W/L 1: off gate at a rail} 2660 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -370 0 0 {name=MS4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -400 0 1 {name=p203 lab=vmid}
C {lab_pin.sym} 2580 -370 0 0 {name=p204 lab=folb}
C {lab_pin.sym} 2620 -340 0 1 {name=p205 lab=inp}
C {lab_pin.sym} 2620 -370 0 1 {name=p206 lab=vdd}
T {W/L 1: off gate at a rail} 2660 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -200 0 0 {name=MS5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=p207 lab=out}
C {lab_pin.sym} 2580 -200 0 0 {name=p208 lab=prst}
C {lab_pin.sym} 2620 -170 0 1 {name=p209 lab=vmid}
C {lab_pin.sym} 2620 -200 0 1 {name=p210 lab=vss}
T {W/L 1: off gate at a rail} 2660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -70 0 0 {name=MS6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -100 0 1 {name=p211 lab=vmid}
C {lab_pin.sym} 2580 -70 0 0 {name=p212 lab=prstb}
C {lab_pin.sym} 2620 -40 0 1 {name=p213 lab=out}
C {lab_pin.sym} 2620 -70 0 1 {name=p214 lab=vdd}
T {W/L 1: off gate at a rail} 2660 -80 0 0 0.2 0.2 {}
T {wire loads} 3100 -900 0 0 0.2 0.2 {}
C {capa.sym} 3100 -800 0 0 {name=CW1 value=215f lvs_ignore=open}
C {lab_pin.sym} 3100 -830 0 1 {name=p215 lab=in}
C {lab_pin.sym} 3100 -770 0 1 {name=p216 lab=vss}
T {CIN bottom plate, 5 %} 3140 -810 0 0 0.2 0.2 {}
C {capa.sym} 3100 -700 0 0 {name=CW2 value=6f lvs_ignore=open}
C {lab_pin.sym} 3100 -730 0 1 {name=p217 lab=fb}
C {lab_pin.sym} 3100 -670 0 1 {name=p218 lab=vss}
T {CF bottom plate and route to out} 3140 -710 0 0 0.2 0.2 {}
C {capa.sym} 3100 -600 0 0 {name=CW3 value=4f lvs_ignore=open}
C {lab_pin.sym} 3100 -630 0 1 {name=p219 lab=out}
C {lab_pin.sym} 3100 -570 0 1 {name=p220 lab=vss}
T {output route} 3140 -610 0 0 0.2 0.2 {}
C {capa.sym} 3100 -500 0 0 {name=CW4 value=3f lvs_ignore=open}
C {lab_pin.sym} 3100 -530 0 1 {name=p221 lab=inn}
C {lab_pin.sym} 3100 -470 0 1 {name=p222 lab=vss}
T {summing node route} 3140 -510 0 0 0.2 0.2 {}
C {capa.sym} 3100 -400 0 0 {name=CW5 value=2f lvs_ignore=open}
C {lab_pin.sym} 3100 -430 0 1 {name=p223 lab=inp}
C {lab_pin.sym} 3100 -370 0 1 {name=p224 lab=vss}
T {route} 3140 -410 0 0 0.2 0.2 {}
C {capa.sym} 3100 -300 0 0 {name=CW6 value=1f lvs_ignore=open}
C {lab_pin.sym} 3100 -330 0 1 {name=p225 lab=foldl}
C {lab_pin.sym} 3100 -270 0 1 {name=p226 lab=vss}
T {route} 3140 -310 0 0 0.2 0.2 {}
C {capa.sym} 3100 -200 0 0 {name=CW7 value=1f lvs_ignore=open}
C {lab_pin.sym} 3100 -230 0 1 {name=p227 lab=foldr}
C {lab_pin.sym} 3100 -170 0 1 {name=p228 lab=vss}
T {route} 3140 -210 0 0 0.2 0.2 {}
C {capa.sym} 3100 -100 0 0 {name=CW8 value=2f lvs_ignore=open}
C {lab_pin.sym} 3100 -130 0 1 {name=p229 lab=prf}
C {lab_pin.sym} 3100 -70 0 1 {name=p230 lab=vss}
T {stack midpoint} 3140 -110 0 0 0.2 0.2 {}
C {capa.sym} 3100 0 0 0 {name=CW9 value=2f lvs_ignore=open}
C {lab_pin.sym} 3100 -30 0 1 {name=p231 lab=prm}
C {lab_pin.sym} 3100 30 0 1 {name=p232 lab=vss}
T {stack midpoint} 3140 -10 0 0 0.2 0.2 {}
C {capa.sym} 3100 100 0 0 {name=CW10 value=10f lvs_ignore=open}
C {lab_pin.sym} 3100 70 0 1 {name=p233 lab=fb}
C {lab_pin.sym} 3100 130 0 1 {name=p234 lab=vss}
T {replica and stack well} 3140 90 0 0 0.2 0.2 {}
C {capa.sym} 3100 200 0 0 {name=CW11 value=2f lvs_ignore=open}
C {lab_pin.sym} 3100 170 0 1 {name=p235 lab=gfb}
C {lab_pin.sym} 3100 230 0 1 {name=p236 lab=vss}
T {route} 3140 190 0 0 0.2 0.2 {}
C {capa.sym} 3100 300 0 0 {name=CW12 value=3f lvs_ignore=open}
C {lab_pin.sym} 3100 270 0 1 {name=p237 lab=gmid}
C {lab_pin.sym} 3100 330 0 1 {name=p238 lab=vss}
T {route to three stacks} 3140 290 0 0 0.2 0.2 {}
T {follower: out to inn} 2600 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MS7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=p300 lab=out}
C {lab_pin.sym} 2580 200 0 0 {name=p301 lab=fol}
C {lab_pin.sym} 2620 230 0 1 {name=p302 lab=inn}
C {lab_pin.sym} 2620 200 0 1 {name=p303 lab=vss}
T {same size as the resets} 2660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 330 0 0 {name=MS8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 300 0 1 {name=p304 lab=inn}
C {lab_pin.sym} 2580 330 0 0 {name=p305 lab=folb}
C {lab_pin.sym} 2620 360 0 1 {name=p306 lab=out}
C {lab_pin.sym} 2620 330 0 1 {name=p307 lab=vdd}
T {same size as the resets} 2660 320 0 0 0.2 0.2 {}
T {re-centring} -1100 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 450 0 0 {name=MRC1 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 420 0 1 {name=p308 lab=rc1}
C {lab_pin.sym} -1120 450 0 0 {name=p309 lab=gmid}
C {lab_pin.sym} -1080 480 0 1 {name=p310 lab=inn}
C {lab_pin.sym} -1080 450 0 1 {name=p311 lab=inn}
T {W/L 0.2: 50 PR stack units, corner about 10 kHz} -1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 600 0 0 {name=MS9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 570 0 1 {name=p312 lab=rc1}
C {lab_pin.sym} -1120 600 0 0 {name=p313 lab=rcen}
C {lab_pin.sym} -1080 630 0 1 {name=p314 lab=rc2}
C {lab_pin.sym} -1080 600 0 1 {name=p315 lab=vss}
T {switch between the halves: its charge bleeds through them} -1040 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 600 0 0 {name=MS10 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 570 0 1 {name=p316 lab=rc2}
C {lab_pin.sym} -1420 600 0 0 {name=p317 lab=rcenb}
C {lab_pin.sym} -1380 630 0 1 {name=p318 lab=rc1}
C {lab_pin.sym} -1380 600 0 1 {name=p319 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 750 0 0 {name=MRC2 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 720 0 1 {name=p320 lab=fb}
C {lab_pin.sym} -1120 750 0 0 {name=p321 lab=gfb}
C {lab_pin.sym} -1080 780 0 1 {name=p322 lab=rc2}
C {lab_pin.sym} -1080 750 0 1 {name=p323 lab=fb}
T {mirror image of MRC1: odd, so no rectified offset} -1040 740 0 0 0.2 0.2 {}
T {mean-following bias of the inverting-input stack} -1700 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 350 0 0 {name=MB13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1680 320 0 1 {name=p324 lab=gfm}
C {lab_pin.sym} -1720 350 0 0 {name=p325 lab=nrep}
C {lab_pin.sym} -1680 380 0 1 {name=p326 lab=mb13a}
C {lab_pin.sym} -1680 350 0 1 {name=p327 lab=vss}
T {4 units in series: 0.5 nA, a quarter of MB11} -1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 480 0 0 {name=MB14 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1680 450 0 1 {name=p328 lab=mb13a}
C {lab_pin.sym} -1720 480 0 0 {name=p329 lab=nrep}
C {lab_pin.sym} -1680 510 0 1 {name=p330 lab=mb13b}
C {lab_pin.sym} -1680 480 0 1 {name=p331 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 610 0 0 {name=MB15 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1680 580 0 1 {name=p332 lab=mb13b}
C {lab_pin.sym} -1720 610 0 0 {name=p333 lab=nrep}
C {lab_pin.sym} -1680 640 0 1 {name=p334 lab=mb13c}
C {lab_pin.sym} -1680 610 0 1 {name=p335 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 740 0 0 {name=MB16 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1680 710 0 1 {name=p336 lab=mb13c}
C {lab_pin.sym} -1720 740 0 0 {name=p337 lab=nrep}
C {lab_pin.sym} -1680 770 0 1 {name=p338 lab=vss}
C {lab_pin.sym} -1680 740 0 1 {name=p339 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 550 0 0 {name=MQ3 l=10u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1980 520 0 1 {name=p340 lab=fb}
C {lab_pin.sym} -2020 550 0 0 {name=p341 lab=gfm}
C {lab_pin.sym} -1980 580 0 1 {name=p342 lab=gfm}
C {lab_pin.sym} -1980 550 0 1 {name=p343 lab=fb}
T {4 units at a quarter of the current: 47 mV above MQ1, so the stack runs at 4 times its old conductance, and little gate load on fb} -1960 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -2000 800 0 0 {name=CM model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -2000 770 0 1 {name=p344 lab=gfm}
C {lab_pin.sym} -2000 830 0 1 {name=p345 lab=vss}
T {1.3 pF: gfm sags 2 mV in a half-period, so it holds the top of the output} -1960 790 0 0 0.2 0.2 {}
