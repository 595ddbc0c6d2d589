v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage C, a small current-starved inverter} 100 -440 0 0 0.4 0.4 {}
N 100 -320 420 -320 {lab=vdd}
N 420 -320 520 -320 {lab=vdd}
N 420 -320 420 -280 {lab=vdd}
N 380 -250 340 -250 {lab=vss}
N 420 -250 520 -250 {lab=vdd}
N 520 -320 520 -250 {lab=vdd}
N 420 -220 420 -180 {lab=#net1}
N 380 -150 340 -150 {lab=in}
N 420 -150 520 -150 {lab=vdd}
N 520 -250 520 -150 {lab=vdd}
N 420 -120 420 -100 {lab=out}
N 420 -100 420 -80 {lab=out}
N 420 -100 900 -100 {lab=out}
N 900 -100 1000 -100 {lab=out}
N 100 -100 340 -100 {lab=in}
N 340 -150 340 -100 {lab=in}
N 340 -100 340 -50 {lab=in}
N 340 -50 380 -50 {lab=in}
N 420 -50 520 -50 {lab=vss}
N 420 -20 420 20 {lab=#net2}
N 380 50 340 50 {lab=vdd}
N 420 50 520 50 {lab=vss}
N 520 -50 520 50 {lab=vss}
N 420 80 420 120 {lab=vss}
N 520 50 520 120 {lab=vss}
N 100 120 420 120 {lab=vss}
N 420 120 520 120 {lab=vss}
N 520 120 900 120 {lab=vss}
N 900 -40 900 120 {lab=vss}
C {ipin.sym} 100 -100 0 0 {name=p1 lab=in}
C {opin.sym} 1000 -100 0 0 {name=p2 lab=out}
C {iopin.sym} 100 -320 0 1 {name=p3 lab=vdd}
C {iopin.sym} 100 120 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MPS
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -250 0 0 {name=l1 lab=vss}
T {drives the stage A gates in about
1% of a period at ss 0.4 V} 560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {small input load on the Schmitt output} 560 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MN
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {small input load on the Schmitt output} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MNS
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 50 0 0 {name=l2 lab=vdd}
T {limits the crowbar current on slow input edges} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -70 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
T {wiring to stage A
and the clock buffer} 930 -30 0 0 0.2 0.2 {}
