v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor array with Cd and groups of 1, 2, 4, 8 and 16 units, each grounded at its bottom plates by one NMOS} 0 -460 0 0 0.4 0.4 {}
N 0 -300 450 -300 {lab=top}
N 450 -300 1000 -300 {lab=top}
N 1000 -300 1550 -300 {lab=top}
N 1550 -300 2100 -300 {lab=top}
N 2100 -300 2650 -300 {lab=top}
N 2650 -300 3200 -300 {lab=top}
N 3200 -300 3650 -300 {lab=top}
N 0 -20 450 -20 {lab=vss}
N 450 -20 1000 -20 {lab=vss}
N 1000 -20 1100 -20 {lab=vss}
N 1100 -20 1550 -20 {lab=vss}
N 1550 -20 1650 -20 {lab=vss}
N 1650 -20 2100 -20 {lab=vss}
N 2100 -20 2200 -20 {lab=vss}
N 2200 -20 2650 -20 {lab=vss}
N 2650 -20 2750 -20 {lab=vss}
N 2750 -20 3200 -20 {lab=vss}
N 3200 -20 3300 -20 {lab=vss}
N 3300 -20 3650 -20 {lab=vss}
N 450 -300 450 -250 {lab=top}
N 450 -190 450 -20 {lab=vss}
N 1000 -300 1000 -250 {lab=top}
N 1000 -190 1000 -160 {lab=g0}
N 1000 -160 1000 -130 {lab=g0}
N 960 -100 920 -100 {lab=b0}
N 1000 -100 1100 -100 {lab=vss}
N 1100 -100 1100 -20 {lab=vss}
N 1000 -70 1000 -20 {lab=vss}
N 1550 -300 1550 -250 {lab=top}
N 1550 -190 1550 -160 {lab=g1}
N 1550 -160 1550 -130 {lab=g1}
N 1510 -100 1470 -100 {lab=b1}
N 1550 -100 1650 -100 {lab=vss}
N 1650 -100 1650 -20 {lab=vss}
N 1550 -70 1550 -20 {lab=vss}
N 2100 -300 2100 -250 {lab=top}
N 2100 -190 2100 -160 {lab=g2}
N 2100 -160 2100 -130 {lab=g2}
N 2060 -100 2020 -100 {lab=b2}
N 2100 -100 2200 -100 {lab=vss}
N 2200 -100 2200 -20 {lab=vss}
N 2100 -70 2100 -20 {lab=vss}
N 2650 -300 2650 -250 {lab=top}
N 2650 -190 2650 -160 {lab=g3}
N 2650 -160 2650 -130 {lab=g3}
N 2610 -100 2570 -100 {lab=b3}
N 2650 -100 2750 -100 {lab=vss}
N 2750 -100 2750 -20 {lab=vss}
N 2650 -70 2650 -20 {lab=vss}
N 3200 -300 3200 -250 {lab=top}
N 3200 -190 3200 -160 {lab=g4}
N 3200 -160 3200 -130 {lab=g4}
N 3160 -100 3120 -100 {lab=b4}
N 3200 -100 3300 -100 {lab=vss}
N 3300 -100 3300 -20 {lab=vss}
N 3200 -70 3200 -20 {lab=vss}
N 3650 -300 3650 -250 {lab=top}
N 3650 -190 3650 -20 {lab=vss}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=top}
C {ipin.sym} 0 60 0 0 {name=p2 lab=b4}
C {ipin.sym} 0 90 0 0 {name=p3 lab=b3}
C {ipin.sym} 0 120 0 0 {name=p4 lab=b2}
C {ipin.sym} 0 150 0 0 {name=p5 lab=b1}
C {ipin.sym} 0 180 0 0 {name=p6 lab=b0}
C {iopin.sym} 0 -20 0 1 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 -220 0 0 {name=CD[6:0]
model=cap_cmim
w=11.495u
l=11.495u
m=1
spiceprefix=X}
T {Cd, 7 units} 465 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -220 0 0 {name=C0
model=cap_cmim
w=11.495u
l=11.495u
m=1
spiceprefix=X}
T {0.2 pF unit, one instance each
for its own mismatch draw} 1130 -260 0 0 0.2 0.2 {}
C {lab_wire.sym} 1000 -160 0 0 {name=l1 lab=g0}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -100 0 0 {name=MN0
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -100 0 0 {name=l2 lab=b0}
T {small on purpose: its gate leaks from the
floating bottom plate, R*C stays under 1% of
a half period at ss 0.4 V 0 C} 1130 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 -220 0 0 {name=C1[1:0]
model=cap_cmim
w=11.495u
l=11.495u
m=1
spiceprefix=X}
C {lab_wire.sym} 1550 -160 0 0 {name=l3 lab=g1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 -100 0 0 {name=MN1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1470 -100 0 0 {name=l4 lab=b1}
T {group 1 switch: 2 units, R*C under 1%
of a half period at ss 0.4 V 0 C} 1680 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -220 0 0 {name=C2[3:0]
model=cap_cmim
w=11.495u
l=11.495u
m=1
spiceprefix=X}
C {lab_wire.sym} 2100 -160 0 0 {name=l5 lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -100 0 0 {name=MN2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -100 0 0 {name=l6 lab=b2}
T {group 2 switch: 4 units, R*C under 1%
of a half period at ss 0.4 V 0 C} 2230 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2650 -220 0 0 {name=C3[7:0]
model=cap_cmim
w=11.495u
l=11.495u
m=1
spiceprefix=X}
C {lab_wire.sym} 2650 -160 0 0 {name=l7 lab=g3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 -100 0 0 {name=MN3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2570 -100 0 0 {name=l8 lab=b3}
T {group 3 switch: 8 units, R*C under 1%
of a half period at ss 0.4 V 0 C} 2780 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -220 0 0 {name=C4[15:0]
model=cap_cmim
w=11.495u
l=11.495u
m=1
spiceprefix=X}
C {lab_wire.sym} 3200 -160 0 0 {name=l9 lab=g4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -100 0 0 {name=MN4
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3120 -100 0 0 {name=l10 lab=b4}
T {group 4 switch: 16 units, R*C under 1%
of a half period at ss 0.4 V 0 C} 3330 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3650 -220 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
T {wiring across the array} 3680 -170 0 0 0.2 0.2 {}
