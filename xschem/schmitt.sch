v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage B, the Schmitt inverter} 0 -620 0 0 0.4 0.4 {}
T {Two skewed inverters set the thresholds and a kit AND-OR cell latches between them.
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
N 520 -220 700 -220 {lab=high}
N 700 -220 700 -20 {lab=high}
N 700 -20 760 -20 {lab=high}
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
N 520 260 700 260 {lab=low}
N 700 260 700 60 {lab=low}
N 700 60 760 60 {lab=low}
N 280 360 240 360 {lab=in}
N 320 390 320 440 {lab=vss}
N 320 360 420 360 {lab=vss}
N 420 360 420 440 {lab=vss}
N 420 440 320 440 {lab=vss}
N 0 440 320 440 {lab=vss}
N 920 20 980 20 {lab=out}
N 980 20 980 -80 {lab=out}
N 980 -80 730 -80 {lab=out}
N 730 -80 730 20 {lab=out}
N 730 20 760 20 {lab=out}
N 980 20 1080 20 {lab=out}
N 1080 20 1180 20 {lab=out}
N 1080 80 1080 100 {lab=vss}
C {ipin.sym} 0 20 0 0 {name=p1 lab=in}
C {opin.sym} 1180 20 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -400 0 1 {name=p3 lab=vdd}
C {iopin.sym} 0 440 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -320 0 0 {name=MPH
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {strong side of the upper-threshold inverter} 450 -330 0 0 0.2 0.2 {}
C {lab_wire.sym} 520 -220 0 0 {name=l1 lab=high}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MNH
l=20u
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
l=20u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {weak and long, lower threshold,
limits the crowbar at fast} 450 140 0 0 0.2 0.2 {}
C {lab_wire.sym} 520 260 0 0 {name=l4 lab=low}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MNL
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {strong side of the lower-threshold inverter} 450 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 840 20 0 0 {name=XLATCH VDD=vdd VSS=vss prefix=sg13g2_}
T {out = high and out, or low: set below the lower
threshold, cleared above the upper} 760 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 50 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1080 100 3 0 {name=l5 lab=vss}
T {output wiring} 1110 90 0 0 0.2 0.2 {}
