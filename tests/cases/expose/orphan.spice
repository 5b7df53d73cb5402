+ A Y VDD VSS
.subckt BUF A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
