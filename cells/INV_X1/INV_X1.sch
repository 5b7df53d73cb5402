v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 120 0 {lab=Y}
N -60 -60 -20 -60 {lab=A}
N -60 60 -20 60 {lab=A}
N -60 -60 -60 0 {lab=A}
N -60 0 -60 60 {lab=A}
N -140 0 -60 0 {lab=A}
N 20 -130 20 -90 {lab=VDD}
N -140 -130 20 -130 {lab=VDD}
N 20 -130 70 -130 {lab=VDD}
N 20 -60 70 -60 {lab=VDD}
N 70 -130 70 -60 {lab=VDD}
N 20 90 20 130 {lab=VSS}
N -140 130 20 130 {lab=VSS}
N 20 130 70 130 {lab=VSS}
N 20 60 70 60 {lab=VSS}
N 70 60 70 130 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/ipin.sym} -140 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 120 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -140 -130 2 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -140 130 2 0 {name=p4 lab=VSS}
