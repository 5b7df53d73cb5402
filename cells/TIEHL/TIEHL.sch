v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each output is driven by a device whose gate is held by a diode-connected device of the other type,
so no gate sits on a supply pin and the cell has a single DC state.
The smaller cross-coupled pair was not used, because its inverted state turns both devices off
and only leakage would pull it back.} -160 260 0 0 0.3 0.3 {}
N -160 -240 900 -240 {lab=VDD}
N -160 200 900 200 {lab=VSS}
N 220 -240 220 -130 {lab=VDD}
N 220 -100 260 -100 {lab=VDD}
N 260 -240 260 -100 {lab=VDD}
N 220 -70 220 0 {lab=HI}
N 220 0 360 0 {lab=HI}
N 20 110 20 200 {lab=VSS}
N 20 80 60 80 {lab=VSS}
N 60 80 60 200 {lab=VSS}
N 20 20 20 50 {lab=GATE_HI}
N -60 80 -20 80 {lab=GATE_HI}
N -60 20 -60 80 {lab=GATE_HI}
N -60 20 20 20 {lab=GATE_HI}
N 20 20 120 20 {lab=GATE_HI}
N 120 -100 120 20 {lab=GATE_HI}
N 120 -100 180 -100 {lab=GATE_HI}
N 620 -240 620 -130 {lab=VDD}
N 620 -100 660 -100 {lab=VDD}
N 660 -240 660 -100 {lab=VDD}
N 620 -70 620 -40 {lab=GATE_LO}
N 540 -100 580 -100 {lab=GATE_LO}
N 540 -100 540 -40 {lab=GATE_LO}
N 540 -40 620 -40 {lab=GATE_LO}
N 620 -40 720 -40 {lab=GATE_LO}
N 720 -40 720 80 {lab=GATE_LO}
N 720 80 780 80 {lab=GATE_LO}
N 820 110 820 200 {lab=VSS}
N 820 80 860 80 {lab=VSS}
N 860 80 860 200 {lab=VSS}
N 820 0 820 50 {lab=LO}
N 820 0 900 0 {lab=LO}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN_DIODE
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP_HI
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP_DIODE
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MN_LO
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/opin.sym} 360 0 0 0 {name=p1 lab=HI}
C {devices/opin.sym} 900 0 0 0 {name=p2 lab=LO}
C {devices/iopin.sym} -160 -240 2 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -160 200 2 0 {name=p4 lab=VSS}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l1 sig_type=std_logic lab=GATE_HI}
C {devices/lab_pin.sym} 720 20 0 1 {name=l2 sig_type=std_logic lab=GATE_LO}
