v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage A, the loaded current-starved inverter} 100 -680 0 0 0.4 0.4 {}
N 100 -560 420 -560 {lab=vdd}
N 420 -560 520 -560 {lab=vdd}
N 420 -560 420 -530 {lab=vdd}
N 380 -500 340 -500 {lab=vss}
N 420 -500 520 -500 {lab=vdd}
N 520 -560 520 -500 {lab=vdd}
N 420 -470 420 -430 {lab=#net1}
N 100 -400 380 -400 {lab=run_n}
N 420 -400 520 -400 {lab=vdd}
N 520 -500 520 -400 {lab=vdd}
N 420 -370 420 -330 {lab=#net2}
N 380 -300 340 -300 {lab=in}
N 420 -300 520 -300 {lab=vdd}
N 520 -400 520 -300 {lab=vdd}
N 420 -270 420 -250 {lab=out}
N 420 -250 420 -230 {lab=out}
N 420 -250 1000 -250 {lab=out}
N 1000 -250 1100 -250 {lab=out}
N 100 -250 340 -250 {lab=in}
N 340 -300 340 -250 {lab=in}
N 340 -250 340 -200 {lab=in}
N 340 -200 380 -200 {lab=in}
N 420 -200 520 -200 {lab=vss}
N 420 -170 420 -130 {lab=#net3}
N 100 -100 380 -100 {lab=run}
N 420 -100 520 -100 {lab=vss}
N 520 -200 520 -100 {lab=vss}
N 420 -70 420 -30 {lab=#net4}
N 300 -40 300 0 {lab=vdd}
N 380 0 300 0 {lab=vdd}
N 420 0 520 0 {lab=vss}
N 520 -100 520 0 {lab=vss}
N 420 30 420 70 {lab=#net5}
N 300 0 300 100 {lab=vdd}
N 380 100 300 100 {lab=vdd}
N 420 100 520 100 {lab=vss}
N 520 0 520 100 {lab=vss}
N 420 130 420 170 {lab=#net6}
N 300 100 300 200 {lab=vdd}
N 380 200 300 200 {lab=vdd}
N 420 200 520 200 {lab=vss}
N 520 100 520 200 {lab=vss}
N 420 230 420 270 {lab=#net7}
N 300 200 300 300 {lab=vdd}
N 380 300 300 300 {lab=vdd}
N 420 300 520 300 {lab=vss}
N 520 200 520 300 {lab=vss}
N 420 330 420 370 {lab=#net8}
N 300 300 300 400 {lab=vdd}
N 380 400 300 400 {lab=vdd}
N 420 400 520 400 {lab=vss}
N 520 300 520 400 {lab=vss}
N 420 430 420 470 {lab=#net9}
N 300 400 300 500 {lab=vdd}
N 380 500 300 500 {lab=vdd}
N 420 500 520 500 {lab=vss}
N 520 400 520 500 {lab=vss}
N 420 530 420 570 {lab=#net10}
N 300 500 300 600 {lab=vdd}
N 380 600 300 600 {lab=vdd}
N 420 600 520 600 {lab=vss}
N 520 500 520 600 {lab=vss}
N 420 630 420 670 {lab=#net11}
N 300 600 300 700 {lab=vdd}
N 380 700 300 700 {lab=vdd}
N 420 700 520 700 {lab=vss}
N 520 600 520 700 {lab=vss}
N 420 730 420 800 {lab=vss}
N 520 700 520 800 {lab=vss}
N 100 800 420 800 {lab=vss}
N 420 800 520 800 {lab=vss}
N 520 800 1000 800 {lab=vss}
N 1000 -190 1000 800 {lab=vss}
C {ipin.sym} 100 -250 0 0 {name=p1 lab=in}
C {ipin.sym} 100 -100 0 0 {name=p2 lab=run}
C {ipin.sym} 100 -400 0 0 {name=p3 lab=run_n}
C {opin.sym} 1100 -250 0 0 {name=p4 lab=out}
C {iopin.sym} 100 -560 0 1 {name=p5 lab=vdd}
C {iopin.sym} 100 800 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MPS
l=15u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -500 0 0 {name=l1 lab=vss}
T {charging current, several times the NMOS side
at ss 0.4 V, 180 um2 for matching} 560 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPR
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {run switch, wide so its drop stays small} 560 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPI
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {input switch, wide so its drop stays small} 560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -220 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {loaded node wiring} 1030 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MNI
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {input switch, W/L 2 against 0.003 of the stack} 560 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MNR
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {run switch, same as the input switch} 560 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -40 1 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNS1
l=23u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {discharge current sets the period,
8 in series for 92 um2} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNS2
l=23u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {stack device 2 of 8, same size} 560 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNS3
l=23u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {stack device 3 of 8, same size} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNS4
l=23u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {stack device 4 of 8, same size} 560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNS5
l=23u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {stack device 5 of 8, same size} 560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MNS6
l=23u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {stack device 6 of 8, same size} 560 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNS7
l=23u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {stack device 7 of 8, same size} 560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MNS8
l=23u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {stack device 8 of 8, same size} 560 690 0 0 0.2 0.2 {}
