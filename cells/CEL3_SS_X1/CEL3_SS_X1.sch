v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -320 20 -320 {lab=VDD}
N 20 -320 100 -320 {lab=VDD}
N 100 -320 220 -320 {lab=VDD}
N 220 -320 300 -320 {lab=VDD}
N 300 -320 460 -320 {lab=VDD}
N 460 -320 540 -320 {lab=VDD}
N 20 -320 20 -290 {lab=VDD}
N 220 -320 220 -130 {lab=VDD}
N 460 -320 460 -130 {lab=VDD}
N 20 -260 100 -260 {lab=VDD}
N 20 -180 100 -180 {lab=VDD}
N 20 -100 100 -100 {lab=VDD}
N 100 -320 100 -260 {lab=VDD}
N 100 -260 100 -180 {lab=VDD}
N 100 -180 100 -100 {lab=VDD}
N 220 -100 300 -100 {lab=VDD}
N 300 -320 300 -100 {lab=VDD}
N 460 -100 540 -100 {lab=VDD}
N 540 -320 540 -100 {lab=VDD}
N -160 280 20 280 {lab=VSS}
N 20 280 100 280 {lab=VSS}
N 100 280 220 280 {lab=VSS}
N 220 280 300 280 {lab=VSS}
N 300 280 460 280 {lab=VSS}
N 460 280 540 280 {lab=VSS}
N 20 250 20 280 {lab=VSS}
N 220 90 220 280 {lab=VSS}
N 460 90 460 280 {lab=VSS}
N 20 60 100 60 {lab=VSS}
N 20 140 100 140 {lab=VSS}
N 20 220 100 220 {lab=VSS}
N 100 60 100 140 {lab=VSS}
N 100 140 100 220 {lab=VSS}
N 100 220 100 280 {lab=VSS}
N 220 60 300 60 {lab=VSS}
N 300 60 300 280 {lab=VSS}
N 460 60 540 60 {lab=VSS}
N 540 60 540 280 {lab=VSS}
N -160 -260 -20 -260 {lab=A}
N -160 -180 -20 -180 {lab=B}
N -160 -100 -20 -100 {lab=C}
N 20 -230 20 -220 {lab=P1}
N 20 -220 20 -210 {lab=P1}
N 20 -150 20 -140 {lab=P2}
N 20 -140 20 -130 {lab=P2}
N 20 90 20 100 {lab=N2}
N 20 100 20 110 {lab=N2}
N 20 170 20 180 {lab=N1}
N 20 180 20 190 {lab=N1}
N 20 -70 20 0 {lab=X}
N 20 0 20 30 {lab=X}
N 20 0 160 0 {lab=X}
N 160 0 220 0 {lab=X}
N 220 -70 220 0 {lab=X}
N 220 0 220 30 {lab=X}
N 220 0 380 0 {lab=X}
N 380 -100 380 0 {lab=X}
N 380 0 380 60 {lab=X}
N 380 -100 420 -100 {lab=X}
N 380 60 420 60 {lab=X}
N 460 -70 460 0 {lab=Y}
N 460 0 460 30 {lab=Y}
N 460 0 600 0 {lab=Y}
C {devices/ipin.sym} -160 -260 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -160 -180 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -160 -100 0 0 {name=p3 lab=C}
C {devices/opin.sym} 600 0 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -160 -320 2 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -160 280 2 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MP1
l=0.13u
w=1.26u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MP2
l=0.13u
w=1.26u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP3
l=0.13u
w=1.26u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN3
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPK
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNK
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -100 0 0 {name=MPO
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 60 0 0 {name=MNO
l=0.13u
w=0.56u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 60 0 0 {name=l1 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} -20 140 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 220 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l4 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 180 60 0 0 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l6 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l7 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 20 180 0 1 {name=l9 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 160 0 0 1 {name=l10 sig_type=std_logic lab=X}
