v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lpf: gm-C low-pass, 20:1 current division} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -600 -250 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -210 0 0 {name=p3 lab=in}
C {ipin.sym} -600 -190 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -170 0 0 {name=p5 lab=out}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=ib}
C {iopin.sym} -600 -130 0 0 {name=p7 lab=vmid}
C {ipin.sym} -600 -110 0 0 {name=p8 lab=rst}
C {ipin.sym} -600 -90 0 0 {name=p9 lab=rstb}
T {bias and tail} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MIB l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vss}
T {hv, W/L 12: WI, 0.56 V at 125 nA at ss_cold} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {hv 1:1 tail, no off current at 6.7 nA; L = 2 um for the range ratio} 40 -20 0 0 0.2 0.2 {}
T {input pair, 4:1 division} 500 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MA1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l9 lab=da}
C {lab_pin.sym} 480 -150 0 0 {name=l10 lab=in}
C {lab_pin.sym} 520 -120 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 520 -150 0 1 {name=l12 lab=vss}
T {1/4 unit: WI, 2.8 mV pair sigma; narrow, so gate leakage on inn is 3 pA at ff_hot} 540 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -20 0 0 {name=MA2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -50 0 1 {name=l13 lab=dpa}
C {lab_pin.sym} 480 -20 0 0 {name=l14 lab=in}
C {lab_pin.sym} 520 10 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 520 -20 0 1 {name=l16 lab=vss}
T {dump unit, drain at the dump diode} 540 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 110 0 0 {name=MA3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 80 0 1 {name=l17 lab=dpa}
C {lab_pin.sym} 480 110 0 0 {name=l18 lab=in}
C {lab_pin.sym} 520 140 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 520 110 0 1 {name=l20 lab=vss}
T {dump unit, same size} 540 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 240 0 0 {name=MA4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 210 0 1 {name=l21 lab=dpa}
C {lab_pin.sym} 480 240 0 0 {name=l22 lab=in}
C {lab_pin.sym} 520 270 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 520 240 0 1 {name=l24 lab=vss}
T {dump unit, same size} 540 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -150 0 0 {name=MB1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l25 lab=db}
C {lab_pin.sym} 1080 -150 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 1120 -120 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1120 -150 0 1 {name=l28 lab=vss}
T {matched to MA1} 1140 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -20 0 0 {name=MB2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 1 {name=l29 lab=dpb}
C {lab_pin.sym} 1080 -20 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 1120 10 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1120 -20 0 1 {name=l32 lab=vss}
T {dump unit, same size} 1140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 110 0 0 {name=MB3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 80 0 1 {name=l33 lab=dpb}
C {lab_pin.sym} 1080 110 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 1120 140 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1120 110 0 1 {name=l36 lab=vss}
T {dump unit, same size} 1140 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=MB4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 210 0 1 {name=l37 lab=dpb}
C {lab_pin.sym} 1080 240 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 1120 270 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 1120 240 0 1 {name=l40 lab=vss}
T {dump unit, same size} 1140 220 0 0 0.2 0.2 {}
T {PMOS mirrors, 5:1} 1700 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -150 0 0 {name=MPAD l=10u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1680 -150 0 0 {name=l42 lab=da}
C {lab_pin.sym} 1720 -120 0 1 {name=l43 lab=da}
C {lab_pin.sym} 1720 -150 0 1 {name=l44 lab=vdd}
T {five 0.5/10 fingers} 1740 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPAO l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l46 lab=da}
C {lab_pin.sym} 1720 30 0 1 {name=l47 lab=out}
C {lab_pin.sym} 1720 0 0 1 {name=l48 lab=vdd}
T {W/L 1/20: off current 4 % of 0.16 nA at ff_hot} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -150 0 0 {name=MPBD l=10u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -180 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2280 -150 0 0 {name=l50 lab=db}
C {lab_pin.sym} 2320 -120 0 1 {name=l51 lab=db}
C {lab_pin.sym} 2320 -150 0 1 {name=l52 lab=vdd}
T {five 0.5/10 fingers} 2340 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MPBO l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l54 lab=db}
C {lab_pin.sym} 2320 30 0 1 {name=l55 lab=fb}
C {lab_pin.sym} 2320 0 0 1 {name=l56 lab=vdd}
T {W/L 1/20: off current 4 % of 0.16 nA at ff_hot} 2340 -20 0 0 0.2 0.2 {}
T {fold mirror, thick oxide} 2900 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -150 0 0 {name=MFD l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -180 0 1 {name=l57 lab=fb}
C {lab_pin.sym} 2880 -150 0 0 {name=l58 lab=fb}
C {lab_pin.sym} 2920 -120 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2920 -150 0 1 {name=l60 lab=vss}
T {hv: 0.16 nA branch, thin oxide would leak 4.8 nA} 2940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 0 0 0 {name=MFO l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l61 lab=out}
C {lab_pin.sym} 2880 0 0 0 {name=l62 lab=fb}
C {lab_pin.sym} 2920 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2920 0 0 1 {name=l64 lab=vss}
T {36 um2: 1.6 mV offset sigma} 2940 -20 0 0 0.2 0.2 {}
T {filter capacitor and reset} 3500 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -150 0 0 {name=CF model=cap_cmim w=28.85e-6 l=28.85e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 3500 -180 0 1 {name=l65 lab=out}
C {lab_pin.sym} 3500 -120 0 1 {name=l66 lab=vss}
T {16 x 832 um2, 20 pF; bottom plate on vss} 3540 -170 0 0 0.2 0.2 {}
T {Units stay under 30 um a side, the largest that Magic's MIM generator draws.
LVS compares MIMs by area and perimeter, which makes the drawn units the schematic's.} 3540 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 50 0 0 {name=MSN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 20 0 1 {name=l67 lab=out}
C {lab_pin.sym} 3480 50 0 0 {name=l68 lab=rst}
C {lab_pin.sym} 3520 80 0 1 {name=l69 lab=vmid}
C {lab_pin.sym} 3520 50 0 1 {name=l70 lab=vss}
T {W/L 1, gate at a rail when open} 3540 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 200 0 0 {name=MSP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 170 0 1 {name=l71 lab=out}
C {lab_pin.sym} 3480 200 0 0 {name=l72 lab=rstb}
C {lab_pin.sym} 3520 230 0 1 {name=l73 lab=vmid}
C {lab_pin.sym} 3520 200 0 1 {name=l74 lab=vdd}
T {W/L 1} 3540 180 0 0 0.2 0.2 {}
T {wire loads} 4100 -250 0 0 0.3 0.3 {}
C {capa.sym} 4100 -150 0 0 {name=CW1 value=5f lvs_ignore=open}
C {lab_pin.sym} 4100 -180 0 1 {name=l75 lab=out}
C {lab_pin.sym} 4100 -120 0 1 {name=l76 lab=vss}
C {capa.sym} 4220 -150 0 0 {name=CW2 value=2f lvs_ignore=open}
C {lab_pin.sym} 4220 -180 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 4220 -120 0 1 {name=l78 lab=vss}
C {capa.sym} 4340 -150 0 0 {name=CW3 value=2f lvs_ignore=open}
C {lab_pin.sym} 4340 -180 0 1 {name=l79 lab=da}
C {lab_pin.sym} 4340 -120 0 1 {name=l80 lab=vss}
C {capa.sym} 4460 -150 0 0 {name=CW4 value=2f lvs_ignore=open}
C {lab_pin.sym} 4460 -180 0 1 {name=l81 lab=db}
C {lab_pin.sym} 4460 -120 0 1 {name=l82 lab=vss}
C {capa.sym} 4580 -150 0 0 {name=CW5 value=2f lvs_ignore=open}
C {lab_pin.sym} 4580 -180 0 1 {name=l83 lab=fb}
C {lab_pin.sym} 4580 -120 0 1 {name=l84 lab=vss}
C {capa.sym} 4700 -150 0 0 {name=CW6 value=3f lvs_ignore=open}
C {lab_pin.sym} 4700 -180 0 1 {name=l85 lab=inn}
C {lab_pin.sym} 4700 -120 0 1 {name=l86 lab=vss}
C {capa.sym} 4820 -150 0 0 {name=CW7 value=2f lvs_ignore=open}
C {lab_pin.sym} 4820 -180 0 1 {name=l87 lab=in}
C {lab_pin.sym} 4820 -120 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=MPAX l=10u w=7.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 1680 300 0 0 {name=l201 lab=dpa}
C {lab_pin.sym} 1720 330 0 1 {name=l202 lab=dpa}
C {lab_pin.sym} 1720 300 0 1 {name=l203 lab=vdd}
T {dump diode, 3x MPAD: dump drains at the feed drain voltage, so the split stays 1:3} 1740 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=MPBX l=10u w=7.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 2280 300 0 0 {name=l205 lab=dpb}
C {lab_pin.sym} 2320 330 0 1 {name=l206 lab=dpb}
C {lab_pin.sym} 2320 300 0 1 {name=l207 lab=vdd}
T {matched to MPAX} 2340 280 0 0 0.2 0.2 {}
