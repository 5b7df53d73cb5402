* ports and a device over continuation lines, with parameters
.subckt DOM A_T B_T EN
+ Y_T VDD VSS params: wk=0.15u
MP dt EN VDD VDD sg13_lv_pmos
+ w=0.64u l=0.13u
* the keeper's drain is on the next line
MK
+ dt Y_T VSS VSS sg13_lv_nmos w={wk} l=0.4u
MA dt A_T nt1 VSS sg13_lv_nmos w=0.84u l=0.13u
MB nt1 B_T VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MO Y_T dt VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends DOM
