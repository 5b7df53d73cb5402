* NAIVE_CEL, extracted by Magic
.subckt NAIVE_CEL A B Y VDD VSS
Cw0 nby VSS 2.5e-15
Cw1 Y nby 1.5q-15
.ends NAIVE_CEL
