* two inverters with the middle net inside
.subckt BUF A Y VDD VSS
X0 mid A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X1 mid A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 Y mid VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 Y mid VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw0 mid VSS 1.2e-16
.ends BUF
