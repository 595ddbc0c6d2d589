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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ps}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {drives the stage A gates in about 1% of a period at ss 0.4 V} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=ps}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {small input load on the Schmitt output} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=ns}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {small input load on the Schmitt output} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNS l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ns}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {limits the crowbar current on slow input edges} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
T {wiring to stage A and the clock buffer} 1260 40 0 0 0.2 0.2 {}
