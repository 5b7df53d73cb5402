* Behavioural C-element of known capacitance: 2 fF on each input and 3 fF on
* Y, which is pulled from VDD and to VSS by current sources, so one handshake
* draws 8 fF (3 fF here and the bench's 5 fF) times VDD from the supply and
* 2 fF times VDD from each input source.
.subckt CEL2_SS_X1 A B Y VDD VSS
ca a vss 2f
cb b vss 2f
bup vdd y i = (min(v(a), v(b)) > 0.6) ? 1e-4 * (v(vdd) - v(y)) : 0
bdown y vss i = (max(v(a), v(b)) < 0.6) ? 1e-4 * (v(y) - v(vss)) : 0
cy y vss 3f
.ends
