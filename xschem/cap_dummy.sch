v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/leaves.py from its size table. Edit the sizes there.} -400 -480 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=top}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=top}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=top}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {half width, every terminal on the node: the junctions of one array switch drain and no leakage path} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=top}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=top}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=top}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {half of group 1 switch, tied off like the others} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=top}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=top}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=top}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {half of group 2 switch, tied off like the others} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN3 l=0.5u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=top}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=top}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=top}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {half of group 3 switch, tied off like the others} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=top}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=top}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=top}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {half of group 4 switch, tied off like the others} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 lab=top}
C {lab_pin.sym} 1500 30 0 0 {name=l22 lab=vss}
T {same wiring as the array} 1560 40 0 0 0.2 0.2 {}
