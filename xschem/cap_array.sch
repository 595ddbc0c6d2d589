v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor array with Cd and groups of 1, 2, 4, 8 and 16 units, bottom plates switched to vdd} 0 -460 0 0 0.4 0.4 {}
T {An off group's bottom plate floats between vdd minus the swing and vdd, where its
switch leaks only near the top of the ring's swing. An on group's plate sits on the rail.} 600 280 0 0 0.25 0.25 {}
N 0 -300 450 -300 {lab=top}
N 450 -300 1300 -300 {lab=top}
N 1300 -300 2400 -300 {lab=top}
N 2400 -300 3500 -300 {lab=top}
N 3500 -300 4600 -300 {lab=top}
N 4600 -300 5700 -300 {lab=top}
N 5700 -300 6200 -300 {lab=top}
N 0 -100 850 -100 {lab=vdd}
N 850 -100 950 -100 {lab=vdd}
N 950 -100 1400 -100 {lab=vdd}
N 1400 -100 1950 -100 {lab=vdd}
N 1950 -100 2050 -100 {lab=vdd}
N 2050 -100 2500 -100 {lab=vdd}
N 2500 -100 3050 -100 {lab=vdd}
N 3050 -100 3150 -100 {lab=vdd}
N 3150 -100 3600 -100 {lab=vdd}
N 3600 -100 4150 -100 {lab=vdd}
N 4150 -100 4250 -100 {lab=vdd}
N 4250 -100 4700 -100 {lab=vdd}
N 4700 -100 5250 -100 {lab=vdd}
N 5250 -100 5350 -100 {lab=vdd}
N 5350 -100 5800 -100 {lab=vdd}
N 0 220 450 220 {lab=vss}
N 450 220 850 220 {lab=vss}
N 850 220 950 220 {lab=vss}
N 950 220 1950 220 {lab=vss}
N 1950 220 2050 220 {lab=vss}
N 2050 220 3050 220 {lab=vss}
N 3050 220 3150 220 {lab=vss}
N 3150 220 4150 220 {lab=vss}
N 4150 220 4250 220 {lab=vss}
N 4250 220 5250 220 {lab=vss}
N 5250 220 5350 220 {lab=vss}
N 5350 220 6200 220 {lab=vss}
N 450 -300 450 -250 {lab=top}
N 450 -190 450 220 {lab=vss}
N 1300 -300 1300 -250 {lab=top}
N 1300 -190 1300 -160 {lab=g0}
N 1300 -160 1300 -30 {lab=g0}
N 1300 0 1400 0 {lab=vdd}
N 1400 0 1400 -100 {lab=vdd}
N 1300 30 1300 70 {lab=m0}
N 850 70 1200 70 {lab=m0}
N 1200 70 1300 70 {lab=m0}
N 1260 0 1230 0 {lab=n0}
N 850 -10 850 -100 {lab=vdd}
N 850 20 950 20 {lab=vdd}
N 950 20 950 -100 {lab=vdd}
N 850 50 850 70 {lab=m0}
N 850 90 850 70 {lab=m0}
N 850 150 850 220 {lab=vss}
N 850 120 950 120 {lab=vss}
N 950 120 950 220 {lab=vss}
N 810 20 790 20 {lab=n0}
N 790 20 790 70 {lab=n0}
N 790 70 790 120 {lab=n0}
N 790 120 810 120 {lab=n0}
N 730 70 760 70 {lab=n0}
N 760 70 790 70 {lab=n0}
N 650 70 610 70 {lab=b0}
N 2400 -300 2400 -250 {lab=top}
N 2400 -190 2400 -160 {lab=g1}
N 2400 -160 2400 -30 {lab=g1}
N 2400 0 2500 0 {lab=vdd}
N 2500 0 2500 -100 {lab=vdd}
N 2400 30 2400 70 {lab=m1}
N 1950 70 2300 70 {lab=m1}
N 2300 70 2400 70 {lab=m1}
N 2360 0 2330 0 {lab=n1}
N 1950 -10 1950 -100 {lab=vdd}
N 1950 20 2050 20 {lab=vdd}
N 2050 20 2050 -100 {lab=vdd}
N 1950 50 1950 70 {lab=m1}
N 1950 90 1950 70 {lab=m1}
N 1950 150 1950 220 {lab=vss}
N 1950 120 2050 120 {lab=vss}
N 2050 120 2050 220 {lab=vss}
N 1910 20 1890 20 {lab=n1}
N 1890 20 1890 70 {lab=n1}
N 1890 70 1890 120 {lab=n1}
N 1890 120 1910 120 {lab=n1}
N 1830 70 1860 70 {lab=n1}
N 1860 70 1890 70 {lab=n1}
N 1750 70 1710 70 {lab=b1}
N 3500 -300 3500 -250 {lab=top}
N 3500 -190 3500 -160 {lab=g2}
N 3500 -160 3500 -30 {lab=g2}
N 3500 0 3600 0 {lab=vdd}
N 3600 0 3600 -100 {lab=vdd}
N 3500 30 3500 70 {lab=m2}
N 3050 70 3400 70 {lab=m2}
N 3400 70 3500 70 {lab=m2}
N 3460 0 3430 0 {lab=n2}
N 3050 -10 3050 -100 {lab=vdd}
N 3050 20 3150 20 {lab=vdd}
N 3150 20 3150 -100 {lab=vdd}
N 3050 50 3050 70 {lab=m2}
N 3050 90 3050 70 {lab=m2}
N 3050 150 3050 220 {lab=vss}
N 3050 120 3150 120 {lab=vss}
N 3150 120 3150 220 {lab=vss}
N 3010 20 2990 20 {lab=n2}
N 2990 20 2990 70 {lab=n2}
N 2990 70 2990 120 {lab=n2}
N 2990 120 3010 120 {lab=n2}
N 2930 70 2960 70 {lab=n2}
N 2960 70 2990 70 {lab=n2}
N 2850 70 2810 70 {lab=b2}
N 4600 -300 4600 -250 {lab=top}
N 4600 -190 4600 -160 {lab=g3}
N 4600 -160 4600 -30 {lab=g3}
N 4600 0 4700 0 {lab=vdd}
N 4700 0 4700 -100 {lab=vdd}
N 4600 30 4600 70 {lab=m3}
N 4150 70 4500 70 {lab=m3}
N 4500 70 4600 70 {lab=m3}
N 4560 0 4530 0 {lab=n3}
N 4150 -10 4150 -100 {lab=vdd}
N 4150 20 4250 20 {lab=vdd}
N 4250 20 4250 -100 {lab=vdd}
N 4150 50 4150 70 {lab=m3}
N 4150 90 4150 70 {lab=m3}
N 4150 150 4150 220 {lab=vss}
N 4150 120 4250 120 {lab=vss}
N 4250 120 4250 220 {lab=vss}
N 4110 20 4090 20 {lab=n3}
N 4090 20 4090 70 {lab=n3}
N 4090 70 4090 120 {lab=n3}
N 4090 120 4110 120 {lab=n3}
N 4030 70 4060 70 {lab=n3}
N 4060 70 4090 70 {lab=n3}
N 3950 70 3910 70 {lab=b3}
N 5700 -300 5700 -250 {lab=top}
N 5700 -190 5700 -160 {lab=g4}
N 5700 -160 5700 -30 {lab=g4}
N 5700 0 5800 0 {lab=vdd}
N 5800 0 5800 -100 {lab=vdd}
N 5700 30 5700 70 {lab=m4}
N 5250 70 5600 70 {lab=m4}
N 5600 70 5700 70 {lab=m4}
N 5660 0 5630 0 {lab=n4}
N 5250 -10 5250 -100 {lab=vdd}
N 5250 20 5350 20 {lab=vdd}
N 5350 20 5350 -100 {lab=vdd}
N 5250 50 5250 70 {lab=m4}
N 5250 90 5250 70 {lab=m4}
N 5250 150 5250 220 {lab=vss}
N 5250 120 5350 120 {lab=vss}
N 5350 120 5350 220 {lab=vss}
N 5210 20 5190 20 {lab=n4}
N 5190 20 5190 70 {lab=n4}
N 5190 70 5190 120 {lab=n4}
N 5190 120 5210 120 {lab=n4}
N 5130 70 5160 70 {lab=n4}
N 5160 70 5190 70 {lab=n4}
N 5050 70 5010 70 {lab=b4}
N 6200 -300 6200 -250 {lab=top}
N 6200 -190 6200 220 {lab=vss}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=top}
C {ipin.sym} 0 300 0 0 {name=p2 lab=b4}
C {ipin.sym} 0 330 0 0 {name=p3 lab=b3}
C {ipin.sym} 0 360 0 0 {name=p4 lab=b2}
C {ipin.sym} 0 390 0 0 {name=p5 lab=b1}
C {ipin.sym} 0 420 0 0 {name=p6 lab=b0}
C {iopin.sym} 0 -100 0 1 {name=p7 lab=vdd}
C {iopin.sym} 0 220 0 1 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 -220 0 0 {name=CD[6:0]
model=cap_cmim
w=11.495u
l=11.495u
m=1
spiceprefix=X}
T {Cd, 7 units} 465 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -220 0 0 {name=C0
model=cap_cmim
w=11.495u
l=11.495u
m=1
spiceprefix=X}
T {0.2 pF unit, one instance each
for its own mismatch draw} 1430 -260 0 0 0.2 0.2 {}
C {lab_wire.sym} 1300 -160 0 0 {name=l1 lab=g0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 2 1 {name=MP0
l=0.5u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1230 0 0 0 {name=l2 lab=n0}
T {R*C with MQ0 about 1% of a half period
at ss 0.4 V 0 C. L of 0.5u because a shorter
PMOS leaks far more for its on-conductance} 1430 -40 0 0 0.2 0.2 {}
C {lab_wire.sym} 1200 70 0 0 {name=l3 lab=m0}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 20 0 0 {name=MQ0
l=0.5u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {twice MP0. It carries no plate leakage,
so it takes the width and MP0 stays small} 980 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 120 0 0 {name=MN0
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {minimum width, holds m0 at ground while
the group is off, so MP0 cannot conduct
backwards} 980 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 690 70 0 0 {name=XI0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_wire.sym} 760 70 0 0 {name=l4 lab=n0}
C {lab_pin.sym} 610 70 0 0 {name=l5 lab=b0}
T {kit inverter, gate drive
for the group's switches} 590 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -220 0 0 {name=C1[1:0]
model=cap_cmim
w=11.495u
l=11.495u
m=1
spiceprefix=X}
C {lab_wire.sym} 2400 -160 0 0 {name=l6 lab=g1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 2 1 {name=MP1
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2330 0 0 0 {name=l7 lab=n1}
T {scaled with the group's 2 units
for the same R*C as MP0} 2530 -40 0 0 0.2 0.2 {}
C {lab_wire.sym} 2300 70 0 0 {name=l8 lab=m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1930 20 0 0 {name=MQ1
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {twice MP1, as in group 0} 2080 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 120 0 0 {name=MN1
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {holds m1 at ground, as MN0} 2080 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1790 70 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_wire.sym} 1860 70 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 1710 70 0 0 {name=l10 lab=b1}
T {gate drive, as XI0} 1690 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -220 0 0 {name=C2[3:0]
model=cap_cmim
w=11.495u
l=11.495u
m=1
spiceprefix=X}
C {lab_wire.sym} 3500 -160 0 0 {name=l11 lab=g2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 0 2 1 {name=MP2
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3430 0 0 0 {name=l12 lab=n2}
T {scaled with the group's 4 units
for the same R*C as MP0} 3630 -40 0 0 0.2 0.2 {}
C {lab_wire.sym} 3400 70 0 0 {name=l13 lab=m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3030 20 0 0 {name=MQ2
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {twice MP2, as in group 0} 3180 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3030 120 0 0 {name=MN2
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {holds m2 at ground, as MN0} 3180 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2890 70 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_wire.sym} 2960 70 0 0 {name=l14 lab=n2}
C {lab_pin.sym} 2810 70 0 0 {name=l15 lab=b2}
T {gate drive, as XI0} 2790 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4600 -220 0 0 {name=C3[7:0]
model=cap_cmim
w=11.495u
l=11.495u
m=1
spiceprefix=X}
C {lab_wire.sym} 4600 -160 0 0 {name=l16 lab=g3}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 0 2 1 {name=MP3
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4530 0 0 0 {name=l17 lab=n3}
T {scaled with the group's 8 units
for the same R*C as MP0} 4730 -40 0 0 0.2 0.2 {}
C {lab_wire.sym} 4500 70 0 0 {name=l18 lab=m3}
C {sg13g2_pr/sg13_lv_pmos.sym} 4130 20 0 0 {name=MQ3
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {twice MP3, as in group 0} 4280 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4130 120 0 0 {name=MN3
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {holds m3 at ground, as MN0} 4280 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3990 70 0 0 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_wire.sym} 4060 70 0 0 {name=l19 lab=n3}
C {lab_pin.sym} 3910 70 0 0 {name=l20 lab=b3}
T {gate drive, as XI0} 3890 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5700 -220 0 0 {name=C4[15:0]
model=cap_cmim
w=11.495u
l=11.495u
m=1
spiceprefix=X}
C {lab_wire.sym} 5700 -160 0 0 {name=l21 lab=g4}
C {sg13g2_pr/sg13_lv_pmos.sym} 5680 0 2 1 {name=MP4
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5630 0 0 0 {name=l22 lab=n4}
T {scaled with the group's 16 units
for the same R*C as MP0} 5830 -40 0 0 0.2 0.2 {}
C {lab_wire.sym} 5600 70 0 0 {name=l23 lab=m4}
C {sg13g2_pr/sg13_lv_pmos.sym} 5230 20 0 0 {name=MQ4
l=0.5u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {twice MP4, as in group 0} 5380 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5230 120 0 0 {name=MN4
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {holds m4 at ground, as MN0} 5380 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 5090 70 0 0 {name=XI4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_wire.sym} 5160 70 0 0 {name=l24 lab=n4}
C {lab_pin.sym} 5010 70 0 0 {name=l25 lab=b4}
T {gate drive, as XI0} 4990 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6200 -220 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
T {wiring across the array} 6230 -170 0 0 0.2 0.2 {}
