v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -240 20 -240 {lab=VDD}
N 20 -240 100 -240 {lab=VDD}
N 100 -240 220 -240 {lab=VDD}
N 220 -240 380 -240 {lab=VDD}
N 380 -240 500 -240 {lab=VDD}
N 500 -240 580 -240 {lab=VDD}
N -160 200 20 200 {lab=VSS}
N 20 200 100 200 {lab=VSS}
N 100 200 220 200 {lab=VSS}
N 220 200 380 200 {lab=VSS}
N 380 200 500 200 {lab=VSS}
N 500 200 580 200 {lab=VSS}
N 20 -240 20 -210 {lab=VDD}
N 20 -180 100 -180 {lab=VDD}
N 20 -100 100 -100 {lab=VDD}
N 100 -240 100 -180 {lab=VDD}
N 100 -180 100 -100 {lab=VDD}
N 20 170 20 200 {lab=VSS}
N 20 60 100 60 {lab=VSS}
N 20 140 100 140 {lab=VSS}
N 100 60 100 140 {lab=VSS}
N 100 140 100 200 {lab=VSS}
N -160 -180 -20 -180 {lab=B}
N -160 -100 -20 -100 {lab=A}
N 20 -150 20 -140 {lab=P1}
N 20 -140 20 -130 {lab=P1}
N 20 90 20 100 {lab=N1}
N 20 100 20 110 {lab=N1}
N 20 -70 20 0 {lab=X}
N 20 0 20 30 {lab=X}
N 220 -240 220 -210 {lab=VDD}
N 380 -240 380 -210 {lab=VDD}
N 220 170 220 200 {lab=VSS}
N 380 170 380 200 {lab=VSS}
N 220 -150 220 -140 {lab=P2}
N 220 -140 220 -130 {lab=P2}
N 220 -140 380 -140 {lab=P2}
N 380 -150 380 -140 {lab=P2}
N 220 90 220 100 {lab=N2}
N 220 100 220 110 {lab=N2}
N 220 100 380 100 {lab=N2}
N 380 100 380 110 {lab=N2}
N 220 -70 220 0 {lab=X}
N 220 0 220 30 {lab=X}
N 20 0 160 0 {lab=X}
N 160 0 220 0 {lab=X}
N 220 0 420 0 {lab=X}
N 500 -240 500 -130 {lab=VDD}
N 500 -100 580 -100 {lab=VDD}
N 580 -240 580 -100 {lab=VDD}
N 500 90 500 200 {lab=VSS}
N 500 60 580 60 {lab=VSS}
N 580 60 580 200 {lab=VSS}
N 420 -100 420 0 {lab=X}
N 420 0 420 60 {lab=X}
N 420 -100 460 -100 {lab=X}
N 420 60 460 60 {lab=X}
N 500 -70 500 0 {lab=Y}
N 500 0 500 30 {lab=Y}
N 500 0 640 0 {lab=Y}
C {devices/ipin.sym} -160 -100 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -160 -180 0 0 {name=p2 lab=B}
C {devices/opin.sym} 640 0 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -160 -240 2 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -160 200 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPB
l=0.13u
w=1.26u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA
l=0.13u
w=1.26u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNB
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=MPA2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -180 0 0 {name=MPB2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPY
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNY
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MNA2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 140 0 0 {name=MNB2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=MPO
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=MNO
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 60 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 140 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 340 -180 0 0 {name=l4 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 180 60 0 0 {name=l6 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 180 140 0 0 {name=l7 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 340 140 0 0 {name=l8 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -180 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 140 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 140 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l15 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 160 0 0 1 {name=l17 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l18 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 220 100 0 1 {name=l19 sig_type=std_logic lab=N2}
