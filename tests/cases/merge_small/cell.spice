* cell, extracted by Magic
.subckt cell vdd vss a y
X0 vdd g y vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X1 vdd vdd vdd vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.5p ps=3u w=1u l=8u pre_layout=0
X2 y g vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X3 vdd g y vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X4 y a vss vss sg13_lv_nmos ad=0.1p pd=1.3u
+ as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
X5 y vss cap_cmim w=28.85u l=28.85u
C0 y vss 1.5f
.ends
