* tiny output drivers as transistors
* ports: vdd vss q_a qb_a y_a y_b q qb y
.subckt tiny_drivers vdd vss q_a qb_a y_a y_b q qb y
xout_q q q_a vdd vss buf_1
xout_qb qb qb_a vdd vss buf_1
xout_y y y_a y_b vdd vss or2_1
.ends

.subckt buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
.ends

.subckt or2_1 X A B VDD VSS
XP1 net2 B net3 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XP0 net3 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XP2 X net2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 net2 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XN0 net2 B VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XN2 X net2 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
