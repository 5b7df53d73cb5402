v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 -200 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 -220 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -60 -180 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l3 sig_type=std_logic lab=nab}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 -20 0 0 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -60 20 0 0 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 60 0 0 1 {name=l6 sig_type=std_logic lab=nay}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 200 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 180 0 0 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -60 220 0 0 {name=l8 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 60 200 0 1 {name=l9 sig_type=std_logic lab=nby}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 300 0 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 240 -40 0 0 {name=l10 sig_type=std_logic lab=nab}
C {devices/lab_pin.sym} 240 0 0 0 {name=l11 sig_type=std_logic lab=nay}
C {devices/lab_pin.sym} 240 40 0 0 {name=l12 sig_type=std_logic lab=nby}
C {devices/lab_pin.sym} 360 0 0 1 {name=l13 sig_type=std_logic lab=Y}
C {devices/ipin.sym} -300 -360 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -320 0 0 {name=p2 lab=B}
C {devices/opin.sym} 480 -360 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -300 -440 2 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -400 2 0 {name=p5 lab=VSS}
