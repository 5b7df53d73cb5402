v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -320 20 -320 {lab=VDD}
N -160 300 20 300 {lab=VSS}
N 20 -320 180 -320 {lab=VDD}
N 20 300 180 300 {lab=VSS}
N 180 -320 320 -320 {lab=VDD}
N 180 300 320 300 {lab=VSS}
N 320 -320 540 -320 {lab=VDD}
N 320 300 540 300 {lab=VSS}
N 540 -320 840 -320 {lab=VDD}
N 540 300 840 300 {lab=VSS}
N 840 -320 980 -320 {lab=VDD}
N 840 300 980 300 {lab=VSS}
N 980 -320 1060 -320 {lab=VDD}
N 980 300 1060 300 {lab=VSS}
N 20 -320 20 -290 {lab=VDD}
N 180 -320 180 -290 {lab=VDD}
N 180 -230 180 -130 {lab=DT}
N 180 -130 180 130 {lab=DT}
N 180 190 180 300 {lab=VSS}
N 320 -320 320 -230 {lab=VDD}
N 320 -30 320 300 {lab=VSS}
N 320 -170 320 -130 {lab=Y_T}
N 320 -130 320 -90 {lab=Y_T}
N 320 -130 420 -130 {lab=Y_T}
N 260 -200 260 -130 {lab=DT}
N 260 -130 260 -60 {lab=DT}
N 260 -200 280 -200 {lab=DT}
N 260 -60 280 -60 {lab=DT}
N 180 -130 260 -130 {lab=DT}
N 20 -230 20 -130 {lab=DT}
N 20 -130 100 -130 {lab=DT}
N 100 -130 180 -130 {lab=DT}
N 20 -130 20 -30 {lab=DT}
N 20 30 20 40 {lab=NT1}
N 20 40 20 50 {lab=NT1}
N 20 110 20 120 {lab=NT2}
N 20 120 20 130 {lab=NT2}
N 20 190 20 300 {lab=VSS}
N -160 0 -20 0 {lab=A_T}
N -160 80 -20 80 {lab=B_T}
N -160 160 -20 160 {lab=EN}
N 540 -320 540 -290 {lab=VDD}
N 840 -320 840 -290 {lab=VDD}
N 840 -230 840 -130 {lab=DF}
N 840 -130 840 130 {lab=DF}
N 840 190 840 300 {lab=VSS}
N 980 -320 980 -230 {lab=VDD}
N 980 -30 980 300 {lab=VSS}
N 980 -170 980 -130 {lab=Y_F}
N 980 -130 980 -90 {lab=Y_F}
N 980 -130 1080 -130 {lab=Y_F}
N 920 -200 920 -130 {lab=DF}
N 920 -130 920 -60 {lab=DF}
N 920 -200 940 -200 {lab=DF}
N 920 -60 940 -60 {lab=DF}
N 840 -130 920 -130 {lab=DF}
N 540 -230 540 -130 {lab=DF}
N 540 -130 620 -130 {lab=DF}
N 620 -130 700 -130 {lab=DF}
N 700 -130 840 -130 {lab=DF}
N 540 -130 540 -30 {lab=DF}
N 700 -130 700 -30 {lab=DF}
N 540 30 540 60 {lab=NF1}
N 700 30 700 60 {lab=NF2}
N 540 60 540 90 {lab=NF1}
N 700 60 700 90 {lab=NF2}
N 700 150 700 300 {lab=VSS}
N 540 150 540 300 {lab=VSS}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=A_T}
C {devices/ipin.sym} -160 220 0 0 {name=p2 lab=A_F}
C {devices/ipin.sym} -160 80 0 0 {name=p3 lab=B_T}
C {devices/ipin.sym} -160 260 0 0 {name=p4 lab=B_F}
C {devices/ipin.sym} -160 160 0 0 {name=p5 lab=EN}
C {devices/opin.sym} 420 -130 0 0 {name=p6 lab=Y_T}
C {devices/opin.sym} 1080 -130 0 0 {name=p7 lab=Y_F}
C {devices/iopin.sym} -160 -320 2 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -160 300 2 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MPC_T
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA_T
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNB_T
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNF_T
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -260 0 0 {name=MPK_T
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 160 0 0 {name=MNK_T
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPO_T
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=MNO_T
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 140 -260 0 0 {name=l19 sig_type=std_logic lab=Y_T}
C {devices/lab_pin.sym} 140 160 0 0 {name=l20 sig_type=std_logic lab=Y_T}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 80 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -260 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 160 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l29 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 20 40 0 1 {name=l30 sig_type=std_logic lab=NT1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l31 sig_type=std_logic lab=NT2}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -260 0 0 {name=MPC_F
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNA_F
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MNB_F
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=MNF_F1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 120 0 0 {name=MNF_F2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -260 0 0 {name=MPK_F
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 160 0 0 {name=MNK_F
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=MPO_F
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -60 0 0 {name=MNO_F
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -260 0 0 {name=l40 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 500 0 0 0 {name=l41 sig_type=std_logic lab=A_F}
C {devices/lab_pin.sym} 660 0 0 0 {name=l42 sig_type=std_logic lab=B_F}
C {devices/lab_pin.sym} 500 120 0 0 {name=l43 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l44 sig_type=std_logic lab=Y_F}
C {devices/lab_pin.sym} 800 160 0 0 {name=l45 sig_type=std_logic lab=Y_F}
C {devices/lab_pin.sym} 540 -260 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 0 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 120 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 -260 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 160 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -60 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l54 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 540 60 0 1 {name=l55 sig_type=std_logic lab=NF1}
C {devices/lab_pin.sym} 700 60 0 1 {name=l56 sig_type=std_logic lab=NF2}
C {devices/lab_pin.sym} 660 120 0 0 {name=l57 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 700 120 0 1 {name=l58 sig_type=std_logic lab=VSS}
