* a second definition starts inside the first
.subckt BUF A Y VDD VSS
X0 mid A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.subckt INNER A
X1 mid A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
.ends
