v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nanoamp power-on reset} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -30 0 0 {name=p2 lab=vss}
C {opin.sym} 200 -60 0 0 {name=p3 lab=vdd_ok}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 130 2 0 {name=l1 sig_type=std_logic lab=p1}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 70 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 100 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {M1 0.5u/10u: pull-up, gate at vss; sets the release with the n side} 60 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M2
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 130 2 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 70 2 0 {name=l7 sig_type=std_logic lab=p1}
C {lab_pin.sym} 420 100 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {M2 0.5u/10u: second half of the pull-up} 360 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M3
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 130 2 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 100 0 0 {name=l10 sig_type=std_logic lab=okb}
C {lab_pin.sym} 720 70 2 0 {name=l11 sig_type=std_logic lab=p1}
C {lab_pin.sym} 720 100 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {M3 0.15u/0.5u: shorts M2 once released, about 45 mV of hysteresis} 660 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M4
l=80u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 70 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 100 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 130 2 0 {name=l15 sig_type=std_logic lab=g}
C {lab_pin.sym} 1020 100 2 0 {name=l16 sig_type=std_logic lab=vss}
T {M4 0.15u/80u: divider top, g near vdd/2; long for about 2 nA} 960 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M5
l=80u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 270 2 0 {name=l17 sig_type=std_logic lab=g}
C {lab_pin.sym} 80 300 0 0 {name=l18 sig_type=std_logic lab=g}
C {lab_pin.sym} 120 330 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 300 2 0 {name=l20 sig_type=std_logic lab=vss}
T {M5 0.15u/80u: divider bottom, mirrored by M6} 60 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M6
l=80u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 2 0 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 330 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 2 0 {name=l24 sig_type=std_logic lab=vss}
T {M6 0.15u/80u: pull-down, current grows as exp(vdd/2nUt)} 360 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 330 2 0 {name=l25 sig_type=std_logic lab=okb}
C {lab_pin.sym} 680 300 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 270 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 300 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {M7 2u/0.13u: strong side: okb stays high while x is mid-rail} 660 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M8
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 270 2 0 {name=l29 sig_type=std_logic lab=okb}
C {lab_pin.sym} 980 300 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 330 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 300 2 0 {name=l32 sig_type=std_logic lab=vss}
T {M8 0.3u/2u: weak side} 960 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=M9
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 530 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 500 0 0 {name=l34 sig_type=std_logic lab=okb}
C {lab_pin.sym} 120 470 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 500 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {M9 1u/1u: holds okb to vdd on the ramp} 60 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 530 2 0 {name=l37 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 380 500 0 0 {name=l38 sig_type=std_logic lab=okb}
C {lab_pin.sym} 420 470 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 500 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {M10 2u/0.13u: drives ten reset pins} 360 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=M11
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 470 2 0 {name=l41 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 680 500 0 0 {name=l42 sig_type=std_logic lab=okb}
C {lab_pin.sym} 720 530 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 500 2 0 {name=l44 sig_type=std_logic lab=vss}
T {M11 4u/0.13u: holds vdd_ok low against load coupling at low vdd} 660 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M12
l=2.5u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 470 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 500 0 0 {name=l46 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 1020 530 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 500 2 0 {name=l48 sig_type=std_logic lab=vss}
T {M12 2.5u/2.5u: about 60 fF, keeps vdd_ok low while the rail rises} 960 545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 800 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 770 2 0 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 100 830 2 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 770 2 0 {name=l51 sig_type=std_logic lab=okb}
C {lab_pin.sym} 400 830 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 800 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 770 2 0 {name=l53 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 700 830 2 0 {name=l54 sig_type=std_logic lab=vss}
T {estimated wire loads} 100 850 0 0 0.15 0.15 {}
