* A netlist whose only devices sit in the Schmitt stage
.subckt schmitt in out vdd vss
XMPH high in vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 m=1
XCW1 out vss cparasitic C=2f
.ends schmitt
