v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/leaves.py from its size table. Edit the sizes there.} -400 -480 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=run}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=run_n}
C {opin.sym} -400 -340 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS l=15u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=p1}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {charging current, several times the NMOS side at ss 0.4 V, 180 um2 for matching} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPR l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=p2}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=run_n}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=p1}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {run switch, wide so its drop stays small} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPI l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=p2}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {input switch, wide so its drop stays small} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNI l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=n2}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {input switch, W/L 2 against 0.003 of the stack} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=run}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {run switch, same as the input switch} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNS1 l=23u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=ns1}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {discharge current sets the period, 8 in series for 92 um2} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNS2 l=23u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=ns1}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=ns2}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {stack device 2 of 8, same size} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNS3 l=23u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=ns2}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=ns3}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
T {stack device 3 of 8, same size} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNS4 l=23u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=ns3}
C {lab_pin.sym} -20 200 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=ns4}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {stack device 4 of 8, same size} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNS5 l=23u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=ns4}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=ns5}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vss}
T {stack device 5 of 8, same size} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNS6 l=23u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=ns5}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=ns6}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
T {stack device 6 of 8, same size} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNS7 l=23u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=ns6}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=ns7}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vss}
T {stack device 7 of 8, same size} 960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNS8 l=23u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=ns7}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vss}
T {stack device 8 of 8, same size} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1500 230 0 0 {name=l54 lab=vss}
T {loaded node wiring} 1560 240 0 0 0.2 0.2 {}
