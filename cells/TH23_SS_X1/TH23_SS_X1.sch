v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three two-device NMOS stacks (AB, BC, CA) pull X low, three series PMOS pull it high and a weak
inverter from Y holds it. The stacks are used instead of the five-device AB + C(A + B) because they give
every input two gates and every pair of inputs its own path, and both forms take ten sites at these widths.
A keeper-free static form needs Y in both networks and 18 devices against 13.} -160 -520 0 0 0.3 0.3 {}
N -160 -320 20 -320 {lab=VDD}
N 20 -320 100 -320 {lab=VDD}
N 100 -320 220 -320 {lab=VDD}
N 220 -320 300 -320 {lab=VDD}
N 300 -320 520 -320 {lab=VDD}
N 520 -320 700 -320 {lab=VDD}
N 700 -320 760 -320 {lab=VDD}
N -160 200 20 200 {lab=VSS}
N 20 200 100 200 {lab=VSS}
N 100 200 220 200 {lab=VSS}
N 220 200 380 200 {lab=VSS}
N 380 200 520 200 {lab=VSS}
N 520 200 700 200 {lab=VSS}
N 700 200 760 200 {lab=VSS}
N 20 -320 20 -290 {lab=VDD}
N 20 -230 20 -210 {lab=P1}
N 20 -150 20 -130 {lab=P2}
N 20 -70 20 0 {lab=X}
N 20 -260 100 -260 {lab=VDD}
N 20 -180 100 -180 {lab=VDD}
N 20 -100 100 -100 {lab=VDD}
N 100 -320 100 -260 {lab=VDD}
N 100 -260 100 -180 {lab=VDD}
N 100 -180 100 -100 {lab=VDD}
N 20 0 20 30 {lab=X}
N 20 90 20 110 {lab=N1}
N 20 170 20 200 {lab=VSS}
N 20 60 100 60 {lab=VSS}
N 20 140 100 140 {lab=VSS}
N 100 60 100 140 {lab=VSS}
N 100 140 100 200 {lab=VSS}
N 20 0 220 0 {lab=X}
N 220 0 380 0 {lab=X}
N 220 0 220 30 {lab=X}
N 220 90 220 110 {lab=N2}
N 220 170 220 200 {lab=VSS}
N 380 0 380 30 {lab=X}
N 380 90 380 110 {lab=N3}
N 380 170 380 200 {lab=VSS}
N 380 0 520 0 {lab=X}
N 520 -320 520 -130 {lab=VDD}
N 520 -70 520 0 {lab=X}
N 520 0 520 30 {lab=X}
N 520 90 520 200 {lab=VSS}
N 520 0 620 0 {lab=X}
N 620 -100 620 0 {lab=X}
N 620 0 620 60 {lab=X}
N 620 -100 660 -100 {lab=X}
N 620 60 660 60 {lab=X}
N 700 -320 700 -130 {lab=VDD}
N 700 90 700 200 {lab=VSS}
N 700 -70 700 0 {lab=Y}
N 700 0 700 30 {lab=Y}
N 700 0 820 0 {lab=Y}
N -160 -260 -20 -260 {lab=A}
N -160 -180 -20 -180 {lab=B}
N -160 -100 -20 -100 {lab=C}
C {devices/ipin.sym} -160 -260 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -160 -180 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -160 -100 0 0 {name=p3 lab=C}
C {devices/opin.sym} 820 0 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -160 -320 2 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -160 200 2 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MPA
l=0.13u
w=1.26u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPB
l=0.13u
w=1.26u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPC
l=0.13u
w=1.26u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNB
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNC
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MNB2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 0 {name=MNA2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 140 0 0 {name=MNC2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPK
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MNK
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -100 0 0 {name=MPO
l=0.13u
w=0.94u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 60 0 0 {name=MNO
l=0.13u
w=0.56u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 60 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 140 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 60 0 0 {name=l3 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 180 140 0 0 {name=l4 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 340 60 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 340 140 0 0 {name=l6 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l7 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 480 60 0 0 {name=l8 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l9 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l10 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 20 100 0 1 {name=l11 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 220 100 0 1 {name=l12 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 380 100 0 1 {name=l13 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 160 0 0 1 {name=l14 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 140 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 60 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 140 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 60 0 1 {name=l22 sig_type=std_logic lab=VSS}
