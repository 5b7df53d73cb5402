* Behavioural C-element with flip levels set by the test: Y is pulled up once
* both inputs pass TRISE volts, pulled down once both are under TFALL, and held
* between. The resistor only settles Y where no pull is on.
.subckt CEL2_SS_X1 A B Y VDD VSS
bup vdd y i = (min(v(a), v(b)) > TRISE) ? 1e-4 * (v(vdd) - v(y)) : 0
bdown y vss i = (max(v(a), v(b)) < TFALL) ? 1e-4 * (v(y) - v(vss)) : 0
cy y vss 10f
rsettle y vss 1e15
.ends
