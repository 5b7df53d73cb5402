v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -280 -300 0 0 {name=p1 lab=A_T}
C {devices/ipin.sym} -280 -260 0 0 {name=p2 lab=A_F}
C {devices/ipin.sym} -280 -220 0 0 {name=p3 lab=B_T}
C {devices/ipin.sym} -280 -180 0 0 {name=p4 lab=B_F}
C {devices/ipin.sym} -280 -140 0 0 {name=p5 lab=EN}
C {devices/opin.sym} -200 -300 0 0 {name=p6 lab=Y_T}
C {devices/opin.sym} -200 -260 0 0 {name=p7 lab=Y_F}
C {devices/iopin.sym} -200 -180 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 -140 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPC_T
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNB_T1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=B_F}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=NT1}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA_T1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=NT1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=A_T}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=FT1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNF_T1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 sig_type=std_logic lab=FT1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -100 0 0 {name=MNB_T2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -130 0 1 {name=l17 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l18 sig_type=std_logic lab=B_T}
C {devices/lab_pin.sym} 180 -70 0 1 {name=l19 sig_type=std_logic lab=NT2}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MNA_T2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l21 sig_type=std_logic lab=NT2}
C {devices/lab_pin.sym} 140 0 0 0 {name=l22 sig_type=std_logic lab=A_F}
C {devices/lab_pin.sym} 180 30 0 1 {name=l23 sig_type=std_logic lab=FT2}
C {devices/lab_pin.sym} 180 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 100 0 0 {name=MNF_T2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 70 0 1 {name=l25 sig_type=std_logic lab=FT2}
C {devices/lab_pin.sym} 140 100 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 180 130 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=MPK_T
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l29 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l30 sig_type=std_logic lab=Y_T}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -100 0 0 {name=MNK_T
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l33 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l34 sig_type=std_logic lab=Y_T}
C {devices/lab_pin.sym} 340 -70 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=MPO_T
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l37 sig_type=std_logic lab=Y_T}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l38 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=MNO_T
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l41 sig_type=std_logic lab=Y_T}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l42 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -300 0 0 {name=MPC_F
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l45 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l46 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -100 0 0 {name=MNB_F1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l49 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l50 sig_type=std_logic lab=B_F}
C {devices/lab_pin.sym} 740 -70 0 1 {name=l51 sig_type=std_logic lab=NF1}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNA_F1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l53 sig_type=std_logic lab=NF1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l54 sig_type=std_logic lab=A_F}
C {devices/lab_pin.sym} 740 30 0 1 {name=l55 sig_type=std_logic lab=FF1}
C {devices/lab_pin.sym} 740 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MNF_F1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 70 0 1 {name=l57 sig_type=std_logic lab=FF1}
C {devices/lab_pin.sym} 700 100 0 0 {name=l58 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 740 130 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -100 0 0 {name=MNB_F2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l61 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l62 sig_type=std_logic lab=B_T}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l63 sig_type=std_logic lab=NF2}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MNA_F2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l65 sig_type=std_logic lab=NF2}
C {devices/lab_pin.sym} 860 0 0 0 {name=l66 sig_type=std_logic lab=A_T}
C {devices/lab_pin.sym} 900 30 0 1 {name=l67 sig_type=std_logic lab=FF2}
C {devices/lab_pin.sym} 900 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=MNF_F2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 70 0 1 {name=l69 sig_type=std_logic lab=FF2}
C {devices/lab_pin.sym} 860 100 0 0 {name=l70 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 900 130 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 100 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=MPK_F
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l73 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l74 sig_type=std_logic lab=Y_F}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MNK_F
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l77 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l78 sig_type=std_logic lab=Y_F}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPO_F
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l81 sig_type=std_logic lab=Y_F}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l82 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MNO_F
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l85 sig_type=std_logic lab=Y_F}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l86 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l88 sig_type=std_logic lab=VSS}
