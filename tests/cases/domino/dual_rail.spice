* Behavioural dual-rail domino cell. EN low precharges dt and df, EN high
* pulls a node down while its function PULLT or PULLF is true, and each node
* has 12 fF and a keeper of 12 uS to the rail it is nearer, so a leak current
* I moves it by I / 12 uS in steady state and it settles in 1 ns. KICKT and
* KICKF couple A_T into dt and B_T into df, out of the node's 12 fF. Each
* output is driven toward the inverse of its node with UP or DOWN siemens,
* so a leak current I moves it by I / UP or I / DOWN.
.subckt CELL A_T A_F B_T B_F EN Y_T Y_F VDD VSS
bpt vdd dt i = v(en) < 0.5 * v(vdd) ? 1e-3 * (v(vdd) - v(dt)) : 0
bet dt vss i = v(en) > 0.5 * v(vdd) && (PULLT) ? 1e-3 * v(dt) : 0
bkt vdd dt i = v(dt) > 0.5 * v(vdd) ? 1.2e-5 * (v(vdd) - v(dt)) : -1.2e-5 * v(dt)
blt dt vss i = LEAKT
ct dt vss CAPT
ckt a_t dt KICKT

bpf vdd df i = v(en) < 0.5 * v(vdd) ? 1e-3 * (v(vdd) - v(df)) : 0
bef df vss i = v(en) > 0.5 * v(vdd) && (PULLF) ? 1e-3 * v(df) : 0
bkf vdd df i = v(df) > 0.5 * v(vdd) ? 1.2e-5 * (v(vdd) - v(df)) : -1.2e-5 * v(df)
blf df vss i = LEAKF
cf df vss CAPF
ckf b_t df KICKF

byt vdd y_t i = v(dt) < 0.5 * v(vdd) ? UPT * (v(vdd) - v(y_t)) : -DOWNT * v(y_t)
blyt y_t vss i = LEAKYT
byf vdd y_f i = v(df) < 0.5 * v(vdd) ? UPF * (v(vdd) - v(y_f)) : -DOWNF * v(y_f)
blyf y_f vss i = LEAKYF
.ends
