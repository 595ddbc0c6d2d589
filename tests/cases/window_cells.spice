* Cells for the window bench's netlist tests
.subckt load_stage in out vdd vss
XMPI out in vdd vdd sg13_lv_pmos w=6u l=1u ng=1 m=1
XMNI out in vss vss
+ sg13_lv_nmos w=2u l=1u ng=1 m=1
XCW1 out vss cparasitic C=10f
.ends load_stage

.SUBCKT Schmitt in out vdd vss
XMPH high in vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 m=1
XMNH high in vss vss sg13_lv_nmos w=0.3u l=30u ng=1 m=1
XCL1 out vss cap_cmim w=3.65u l=3.65u m=1
.ENDS

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 mm_ok=1 m=1
.ends

xtop rail 0 a b load_stage
XMTOP a b 0 0 sg13_lv_nmos w=1u l=1u
