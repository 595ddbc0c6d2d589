v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummy switches, half-width copies of the array's plate switches tied off on the sensor node} 0 -440 0 0 0.4 0.4 {}
N 0 -300 320 -300 {lab=top}
N 320 -300 400 -300 {lab=top}
N 400 -300 820 -300 {lab=top}
N 820 -300 900 -300 {lab=top}
N 900 -300 1320 -300 {lab=top}
N 1320 -300 1400 -300 {lab=top}
N 1400 -300 1820 -300 {lab=top}
N 1820 -300 1900 -300 {lab=top}
N 1900 -300 2320 -300 {lab=top}
N 2320 -300 2400 -300 {lab=top}
N 2400 -300 2800 -300 {lab=top}
N 0 -20 500 -20 {lab=vdd}
N 500 -20 1000 -20 {lab=vdd}
N 1000 -20 1500 -20 {lab=vdd}
N 1500 -20 2000 -20 {lab=vdd}
N 2000 -20 2500 -20 {lab=vdd}
N 0 60 2800 60 {lab=vss}
N 400 -300 400 -190 {lab=top}
N 360 -160 320 -160 {lab=top}
N 320 -300 320 -160 {lab=top}
N 320 -160 320 -100 {lab=top}
N 400 -130 400 -100 {lab=top}
N 400 -100 320 -100 {lab=top}
N 400 -160 500 -160 {lab=vdd}
N 500 -160 500 -20 {lab=vdd}
N 900 -300 900 -190 {lab=top}
N 860 -160 820 -160 {lab=top}
N 820 -300 820 -160 {lab=top}
N 820 -160 820 -100 {lab=top}
N 900 -130 900 -100 {lab=top}
N 900 -100 820 -100 {lab=top}
N 900 -160 1000 -160 {lab=vdd}
N 1000 -160 1000 -20 {lab=vdd}
N 1400 -300 1400 -190 {lab=top}
N 1360 -160 1320 -160 {lab=top}
N 1320 -300 1320 -160 {lab=top}
N 1320 -160 1320 -100 {lab=top}
N 1400 -130 1400 -100 {lab=top}
N 1400 -100 1320 -100 {lab=top}
N 1400 -160 1500 -160 {lab=vdd}
N 1500 -160 1500 -20 {lab=vdd}
N 1900 -300 1900 -190 {lab=top}
N 1860 -160 1820 -160 {lab=top}
N 1820 -300 1820 -160 {lab=top}
N 1820 -160 1820 -100 {lab=top}
N 1900 -130 1900 -100 {lab=top}
N 1900 -100 1820 -100 {lab=top}
N 1900 -160 2000 -160 {lab=vdd}
N 2000 -160 2000 -20 {lab=vdd}
N 2400 -300 2400 -190 {lab=top}
N 2360 -160 2320 -160 {lab=top}
N 2320 -300 2320 -160 {lab=top}
N 2320 -160 2320 -100 {lab=top}
N 2400 -130 2400 -100 {lab=top}
N 2400 -100 2320 -100 {lab=top}
N 2400 -160 2500 -160 {lab=vdd}
N 2500 -160 2500 -20 {lab=vdd}
N 2800 -300 2800 -250 {lab=top}
N 2800 -190 2800 60 {lab=vss}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=top}
C {iopin.sym} 0 -20 0 1 {name=p2 lab=vdd}
C {iopin.sym} 0 60 0 1 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -160 0 0 {name=MP0
l=0.5u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half the width of the array's MP0, every
terminal on the node, so the sensor node
carries the same n-well junction as the
reference node} 530 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -160 0 0 {name=MP1
l=0.5u
w=0.375u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half of the array's MP1,
tied off like MP0} 1030 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -160 0 0 {name=MP2
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half of the array's MP2,
tied off like MP0} 1530 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -160 0 0 {name=MP3
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half of the array's MP3,
tied off like MP0} 2030 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -160 0 0 {name=MP4
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half of the array's MP4,
tied off like MP0} 2530 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -220 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
T {same wiring as the array} 2830 -170 0 0 0.2 0.2 {}
