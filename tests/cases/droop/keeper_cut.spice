* keeper NMOS with its drain on a net of its own
.subckt DOM EN Y_T VDD VSS DT
X0 VDD EN DT VDD sg13_lv_pmos w=0.64u l=0.13u pre_layout=0
X1 DT Y_T VDD VDD sg13_lv_pmos w=0.15u l=0.4u pre_layout=0
X2 a_324_98# Y_T VSS VSS sg13_lv_nmos w=0.15u l=0.4u pre_layout=0
X3 VSS DT Y_T VSS sg13_lv_nmos w=0.42u l=0.13u pre_layout=0
X4 VDD DT Y_T VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
C0 DT VSS 0.39f
C1 Y_T dt 4.2e-16
C2 DT VDD 1.6e-16
C3 Y_T VSS 4.6e-16
.ends
