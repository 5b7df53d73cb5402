* NAIVE_CEL, extracted by Magic
.subckt NAIVE_CEL A B Y VDD VSS
X0 nby B x3_net1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
Cw0 nab VSS 2.5e-15
Cw1 Y nay 1.5e-15
.ends NAIVE_CEL
