v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -240 600 -240 {lab=VDD}
N -160 200 600 200 {lab=VSS}
N 20 -240 20 -210 {lab=VDD}
N 20 -180 60 -180 {lab=VDD}
N 60 -240 60 -180 {lab=VDD}
N 20 -150 20 -130 {lab=P1}
N 20 -100 60 -100 {lab=VDD}
N 60 -180 60 -100 {lab=VDD}
N 20 -70 20 0 {lab=X}
N 20 0 20 30 {lab=X}
N 20 0 220 0 {lab=X}
N 220 0 220 30 {lab=X}
N 20 90 20 200 {lab=VSS}
N 220 90 220 200 {lab=VSS}
N 20 60 60 60 {lab=VSS}
N 60 60 60 200 {lab=VSS}
N 220 60 260 60 {lab=VSS}
N 260 60 260 200 {lab=VSS}
N -160 -180 -20 -180 {lab=A}
N -100 -180 -100 60 {lab=A}
N -100 60 -20 60 {lab=A}
N -160 -100 -20 -100 {lab=B}
N -60 -100 -60 -20 {lab=B}
N -60 -20 160 -20 {lab=B}
N 160 -20 160 60 {lab=B}
N 160 60 180 60 {lab=B}
N 220 0 340 0 {lab=X}
N 340 -100 340 60 {lab=X}
N 340 -100 380 -100 {lab=X}
N 340 60 380 60 {lab=X}
N 420 -240 420 -130 {lab=VDD}
N 420 -100 460 -100 {lab=VDD}
N 460 -240 460 -100 {lab=VDD}
N 420 90 420 200 {lab=VSS}
N 420 60 460 60 {lab=VSS}
N 460 60 460 200 {lab=VSS}
N 420 -70 420 0 {lab=Y}
N 420 0 420 30 {lab=Y}
N 420 0 600 0 {lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPA
l=0.13u
w=1.26u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPB
l=0.13u
w=1.26u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNB
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPO
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNO
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/ipin.sym} -160 -180 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -160 -100 0 0 {name=p2 lab=B}
C {devices/opin.sym} 600 0 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -160 -240 2 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -160 200 2 0 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 340 0 0 1 {name=l1 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l2 sig_type=std_logic lab=P1}
