* a cell whose net is named like a net of the next one
.subckt FIRST A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt SECOND A Y VDD VSS
X0 inner A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X1 inner A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 Y inner VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 Y inner VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends
