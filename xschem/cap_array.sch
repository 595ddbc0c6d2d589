v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/leaves.py from its size table. Edit the sizes there.} -400 -480 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=top}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=b4}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=b3}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=b2}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=b1}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=b0}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CD0 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {Cd, 7 units} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CD1 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=top}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CD2 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=top}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CD3 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=top}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CD4 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=top}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CD5 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=top}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CD6 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 lab=top}
C {lab_pin.sym} 1800 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l15 lab=g0}
C {lab_pin.sym} 2080 0 0 0 {name=l16 lab=b0}
C {lab_pin.sym} 2120 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l18 lab=vss}
T {small on purpose: its gate leaks from the floating bottom plate, R*C stays under 1% of a half period at ss 0.4 V 0 C} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C0_0 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l19 lab=top}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=g0}
T {0.2 pF unit, one instance each for its own mismatch draw} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=g1}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=b1}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=vss}
T {group 1 switch: 2 units, R*C under 1% of a half period at ss 0.4 V 0 C} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C1_0 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l25 lab=top}
C {lab_pin.sym} 600 230 0 0 {name=l26 lab=g1}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=C1_1 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l27 lab=top}
C {lab_pin.sym} 900 230 0 0 {name=l28 lab=g1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l29 lab=g2}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=b2}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
T {group 2 switch: 4 units, R*C under 1% of a half period at ss 0.4 V 0 C} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=C2_0 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l33 lab=top}
C {lab_pin.sym} 1500 230 0 0 {name=l34 lab=g2}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=C2_1 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l35 lab=top}
C {lab_pin.sym} 1800 230 0 0 {name=l36 lab=g2}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=C2_2 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l37 lab=top}
C {lab_pin.sym} 2100 230 0 0 {name=l38 lab=g2}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C2_3 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l39 lab=top}
C {lab_pin.sym} 0 430 0 0 {name=l40 lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l41 lab=g3}
C {lab_pin.sym} 280 400 0 0 {name=l42 lab=b3}
C {lab_pin.sym} 320 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l44 lab=vss}
T {group 3 switch: 8 units, R*C under 1% of a half period at ss 0.4 V 0 C} 360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C3_0 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l45 lab=top}
C {lab_pin.sym} 600 430 0 0 {name=l46 lab=g3}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=C3_1 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l47 lab=top}
C {lab_pin.sym} 900 430 0 0 {name=l48 lab=g3}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C3_2 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l49 lab=top}
C {lab_pin.sym} 1200 430 0 0 {name=l50 lab=g3}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=C3_3 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l51 lab=top}
C {lab_pin.sym} 1500 430 0 0 {name=l52 lab=g3}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=C3_4 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l53 lab=top}
C {lab_pin.sym} 1800 430 0 0 {name=l54 lab=g3}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=C3_5 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l55 lab=top}
C {lab_pin.sym} 2100 430 0 0 {name=l56 lab=g3}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C3_6 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l57 lab=top}
C {lab_pin.sym} 0 630 0 0 {name=l58 lab=g3}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C3_7 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l59 lab=top}
C {lab_pin.sym} 300 630 0 0 {name=l60 lab=g3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l61 lab=g4}
C {lab_pin.sym} 580 600 0 0 {name=l62 lab=b4}
C {lab_pin.sym} 620 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l64 lab=vss}
T {group 4 switch: 16 units, R*C under 1% of a half period at ss 0.4 V 0 C} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C4_0 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l65 lab=top}
C {lab_pin.sym} 900 630 0 0 {name=l66 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C4_1 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l67 lab=top}
C {lab_pin.sym} 1200 630 0 0 {name=l68 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=C4_2 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l69 lab=top}
C {lab_pin.sym} 1500 630 0 0 {name=l70 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=C4_3 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l71 lab=top}
C {lab_pin.sym} 1800 630 0 0 {name=l72 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=C4_4 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l73 lab=top}
C {lab_pin.sym} 2100 630 0 0 {name=l74 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C4_5 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l75 lab=top}
C {lab_pin.sym} 0 830 0 0 {name=l76 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=C4_6 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l77 lab=top}
C {lab_pin.sym} 300 830 0 0 {name=l78 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C4_7 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l79 lab=top}
C {lab_pin.sym} 600 830 0 0 {name=l80 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=C4_8 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l81 lab=top}
C {lab_pin.sym} 900 830 0 0 {name=l82 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C4_9 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l83 lab=top}
C {lab_pin.sym} 1200 830 0 0 {name=l84 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=C4_10 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l85 lab=top}
C {lab_pin.sym} 1500 830 0 0 {name=l86 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=C4_11 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l87 lab=top}
C {lab_pin.sym} 1800 830 0 0 {name=l88 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=C4_12 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l89 lab=top}
C {lab_pin.sym} 2100 830 0 0 {name=l90 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C4_13 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l91 lab=top}
C {lab_pin.sym} 0 1030 0 0 {name=l92 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=C4_14 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l93 lab=top}
C {lab_pin.sym} 300 1030 0 0 {name=l94 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=C4_15 model=cap_cmim w=11.495u l=11.495u m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l95 lab=top}
C {lab_pin.sym} 600 1030 0 0 {name=l96 lab=g4}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l97 lab=top}
C {lab_pin.sym} 900 1030 0 0 {name=l98 lab=vss}
T {wiring across the array} 960 1040 0 0 0.2 0.2 {}
