v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -140 -60 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -140 60 2 0 {name=p2 lab=VSS}
