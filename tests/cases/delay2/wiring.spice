* NAIVE_CEL, extracted by Magic
.subckt NAIVE_CEL A B Y VDD VSS
X0 nby B x3_net1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
Cw0 nby VSS 2.5e-15
Cw1 Y NBY 1.5f
Cw2 nby__1 VDD
+ 2e-15
Cw3 nby nby__1 9e-15
Cw4 nab VSS 4e-15
Cw5 yy VSS 5e-15
Cw6 nbyx VSS 7e-15
.ends NAIVE_CEL
