* nby of NAIVE_CEL from signoff extract, every capacitor on it
.subckt NAIVE_CEL A B Y VDD VSS
Cw6 A nby 3.234e-17
Cw17 B nby 2.5809e-16
Cw30 VDD nby 5.8512e-16
Cw49 VSS nby 2.7801e-16
Cw71 Y nby 7.0182e-16
Cw82 nab nby 1.672e-17
Cw87 nay nby 2.0725e-16
Cw93 nby net_6_92_8_59 2.03e-18
Cw94 nby net_9_8_8_59 2.42e-18
Cw95 nby x3_net1 1.569e-17
.ends NAIVE_CEL
