* Cut-down kit netlist for the logic_cells tests: the kit's pin orders with few devices
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_nand2b_1 Y A_N B
+ VDD VSS
XN0 net1 A_N VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP0 net1 A_N VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XN1 Y net1 net2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 net2 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 Y net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN0 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 clkneg CLK VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 Q D RESET_B VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 Q D VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN2 Q_N Q VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XN0 net1 net1 VSS VSS sg13_lv_nmos w=300n l=130.00n ng=1 m=1
XP0 L_HI net1 VDD VDD sg13_lv_pmos w=1.155u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_antennanp A VDD VSS
XD1 VSS A dantenna l=780n w=780n m=1
XD0 A VDD dpantenna l=1.34u w=1.05u m=1
.ends
