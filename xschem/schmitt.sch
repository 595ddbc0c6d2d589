v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/leaves.py from its size table. Edit the sizes there.} -400 -480 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -380 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPH l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=high}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {strong side of the upper-threshold inverter} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNH l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=high}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {weak and long, upper threshold about n*VT*ln(skew) above centre} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPL l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=low}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {weak and long, lower threshold, limits the crowbar at fast} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNL l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=low}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {strong side of the lower-threshold inverter} 960 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 1200 0 0 0 {name=XLATCH VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1120 -40 0 0 {name=l17 lab=high}
C {lab_pin.sym} 1120 0 0 0 {name=l18 lab=out}
C {lab_pin.sym} 1120 40 0 0 {name=l19 lab=low}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=out}
T {out = high and out, or low: set below the lower threshold, cleared above the upper} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 lab=out}
C {lab_pin.sym} 1500 30 0 0 {name=l22 lab=vss}
T {output wiring} 1560 40 0 0 0.2 0.2 {}
