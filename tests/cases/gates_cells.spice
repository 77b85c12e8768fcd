* cells for the gate-netlist tests, pins in an order unlike the Verilog's
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
.ends
.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
XN0 n1 A1 VSS VSS sg13_lv_nmos w=640n l=130n
XN1 Y A2 n1 VSS sg13_lv_nmos w=640n l=130n
XN2 Y B1 VSS VSS sg13_lv_nmos w=640n l=130n
XP0 Y B1 p1 VDD sg13_lv_pmos w=1u l=130n
XP1 p1 A1 VDD VDD sg13_lv_pmos w=1u l=130n
XP2 p1 A2 VDD VDD sg13_lv_pmos w=1u l=130n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 net5 net4 net2 VSS sg13_lv_nmos w=420n l=130n
XN1 net6 CLK net4 VSS sg13_lv_nmos w=420n l=130n
XN2 Q D RESET_B VSS sg13_lv_nmos w=420n l=130n
.ends
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
XN0 Q D GATE VSS sg13_lv_nmos w=420n l=130n
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
