v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage B, the Schmitt inverter} 0 -620 0 0 0.4 0.4 {}
T {Two skewed inverters set the thresholds and an AND-OR latch holds the state between them.
No device has its drain on a rail and its source inside the cell, because such a follower
stalled ngspice's Newton loop whenever the rail had any source impedance.} 0 -560 0 0 0.2 0.2 {}
N 0 -400 320 -400 {lab=vdd}
N 320 -400 320 -350 {lab=vdd}
N 320 -320 420 -320 {lab=vdd}
N 420 -320 420 -400 {lab=vdd}
N 420 -400 320 -400 {lab=vdd}
N 280 -320 240 -320 {lab=in}
N 320 -290 320 -220 {lab=high}
N 320 -220 320 -150 {lab=high}
N 320 -220 520 -220 {lab=high}
N 280 -120 240 -120 {lab=in}
N 320 -90 320 -40 {lab=vss}
N 320 -120 420 -120 {lab=vss}
N 420 -120 420 -40 {lab=vss}
N 420 -40 320 -40 {lab=vss}
N 240 -320 240 -120 {lab=in}
N 240 -120 240 20 {lab=in}
N 0 20 240 20 {lab=in}
N 240 20 240 160 {lab=in}
N 240 160 240 360 {lab=in}
N 280 160 240 160 {lab=in}
N 320 80 320 130 {lab=vdd}
N 320 160 420 160 {lab=vdd}
N 420 160 420 80 {lab=vdd}
N 420 80 320 80 {lab=vdd}
N 320 190 320 260 {lab=low}
N 320 260 320 330 {lab=low}
N 320 260 520 260 {lab=low}
N 280 360 240 360 {lab=in}
N 320 390 320 440 {lab=vss}
N 320 360 420 360 {lab=vss}
N 420 360 420 440 {lab=vss}
N 420 440 320 440 {lab=vss}
N 0 440 320 440 {lab=vss}
C {ipin.sym} 0 20 0 0 {name=p1 lab=in}
C {opin.sym} 1720 -90 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -400 0 1 {name=p3 lab=vdd}
C {iopin.sym} 0 440 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -320 0 0 {name=MPH
l=0.5u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {strong side of the upper-threshold inverter,
wide so that the window stays above a third of 0.4 V} 450 -330 0 0 0.2 0.2 {}
C {lab_wire.sym} 520 -220 0 0 {name=l1 lab=high}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MNH
l=30u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -40 3 0 {name=l2 lab=vss}
T {weak and long, upper threshold
about n*VT*ln(skew) above centre} 450 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 80 1 0 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MPL
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {weak side of the lower-threshold inverter;
with MNL it holds the lower threshold near 80 to 100 mV
at 0.4 V, above the starved stack's triode region} 450 140 0 0 0.2 0.2 {}
C {lab_wire.sym} 520 260 0 0 {name=l4 lab=low}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MNL
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {only 2.5x stronger than MPL, so the lower threshold
stays off the rail; 2.4 um2 for matching} 450 350 0 0 0.2 0.2 {}
N 520 -220 560 -220 {lab=high}
N 520 260 560 260 {lab=low}
N 1320 -220 1440 -220 {lab=np}
N 1380 -220 1380 -180 {lab=np}
N 1380 -120 1380 -60 {lab=nl}
N 1320 -60 1440 -60 {lab=nl}
N 1380 -90 1540 -90 {lab=nl}
N 1540 -150 1540 -30 {lab=nl}
N 1320 0 1320 30 {lab=nm}
N 1320 90 1440 90 {lab=vss}
N 1440 0 1440 90 {lab=vss}
N 1580 -120 1580 -60 {lab=out}
N 1580 -90 1720 -90 {lab=out}
N 1660 -30 1660 -10 {lab=vss}
N 1320 -250 1350 -250 {lab=vdd}
N 1440 -250 1470 -250 {lab=vdd}
N 1380 -150 1410 -150 {lab=vdd}
N 1580 -150 1610 -150 {lab=vdd}
N 1320 -30 1350 -30 {lab=vss}
N 1320 60 1350 60 {lab=vss}
N 1440 -30 1470 -30 {lab=vss}
N 1580 -30 1610 -30 {lab=vss}
C {lab_pin.sym} 560 -220 2 0 {name=l6 lab=high}
C {lab_pin.sym} 560 260 2 0 {name=l7 lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=MLP1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -250 0 0 {name=MLP2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -150 0 0 {name=MLP3
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -30 0 0 {name=MLN1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=MLN2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -30 0 0 {name=MLN3
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -150 0 0 {name=MLP4
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -30 0 0 {name=MLN4
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -250 0 0 {name=l20 lab=high}
C {lab_pin.sym} 1400 -250 0 0 {name=l21 lab=out}
C {lab_pin.sym} 1340 -150 0 0 {name=l22 lab=low}
C {lab_pin.sym} 1280 -30 0 0 {name=l23 lab=high}
C {lab_pin.sym} 1280 60 0 0 {name=l24 lab=out}
C {lab_pin.sym} 1400 -30 0 0 {name=l25 lab=low}
C {lab_pin.sym} 1320 -280 1 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1440 -280 1 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 -180 1 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1350 -250 2 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1470 -250 2 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1410 -150 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1610 -150 2 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1350 -30 2 0 {name=l33 lab=vss}
C {lab_pin.sym} 1350 60 2 0 {name=l34 lab=vss}
C {lab_pin.sym} 1470 -30 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 1610 -30 2 0 {name=l36 lab=vss}
C {lab_pin.sym} 1380 90 3 0 {name=l37 lab=vss}
C {lab_pin.sym} 1580 0 3 0 {name=l38 lab=vss}
C {lab_pin.sym} 1660 -10 3 0 {name=l39 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 -60 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
T {output wiring} 1690 -50 0 0 0.2 0.2 {}
C {lab_wire.sym} 1540 -90 0 0 {name=l40 lab=nl}
C {sg13g2_pr/cap_cmim.sym} 1800 -60 0 0 {name=CL1
model=cap_cmim
w=3.65u
l=3.65u
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 -90 0 0 {name=l41 lab=nl}
C {lab_pin.sym} 1800 -30 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1940 -60 0 0 {name=CL2
model=cap_cmim
w=3.65u
l=3.65u
m=1
spiceprefix=X}
C {lab_pin.sym} 1940 -90 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1940 -30 0 0 {name=l44 lab=vss}
T {about 20 fF each on the AND-OR node and the output: they
slow the latch's flip so that ngspice follows it; without them a
long time step that met a flip at ss, 0.4 V, 0 C let Newton overshoot
to several volts and the run stopped (design notes)} 1760 40 0 0 0.2 0.2 {}
T {Latch: out = high and out, or low. Set below the lower threshold,
cleared above the upper. Drawn from 1 um2 devices rather than a kit
AND-OR cell, whose minimum devices made the latch's decision a few
percent of the period apart between the two rings at ss, 0.4 V.} 1260 -420 0 0 0.2 0.2 {}
T {1u/1u NMOS, 2u/1u PMOS throughout} 1260 140 0 0 0.2 0.2 {}
