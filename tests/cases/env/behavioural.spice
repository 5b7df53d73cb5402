* Behavioural stand-ins for the environment bench. A logic level is on() of
* its share of VDD, which moves from 0 to 1 in a band 2 % of VDD wide round
* VDD/2.
.func on(x, s) = max(0, min(1, (x / s - 0.5) / 0.02 + 0.5))

* Naive C-element of ideal NAND gates. Y follows the NAND3 through 10k into
* the bench's 5 fF (50 ps), and both feedback NANDs see Y through an ideal
* 300 ps line, matched at its end.
.subckt NAIVE_CEL A B Y VDD VSS
bnab nab vss v = v(vdd) * (1 - on(v(a), v(vdd)) * on(v(b), v(vdd)))
bnay nay vss v = v(vdd) * (1 - on(v(a), v(vdd)) * on(v(late), v(vdd)))
bnby nby vss v = v(vdd) * (1 - on(v(b), v(vdd)) * on(v(late), v(vdd)))
bout out vss v = v(vdd) * (1 - on(v(nab), v(vdd)) * on(v(nay), v(vdd)) * on(v(nby), v(vdd)))
rout out y 10k
bcopy copy vss v = v(y)
tfeedback copy vss late vss z0=50 td=300p
rend late vss 50
.ends

* C-element whose state node flips within picoseconds of the inputs and is
* held on its capacitor, with Y following it through 4k (20 ps).
.subckt CEL2_GOOD A B Y VDD VSS
bup vdd state i = (min(v(a), v(b)) > 0.6) ? 1e-3 * (v(vdd) - v(state)) : 0
bdown state vss i = (max(v(a), v(b)) < 0.6) ? 1e-3 * (v(state) - v(vss)) : 0
cstate state vss 1f
rsettle state vss 1e15
bout out vss v = v(state)
rout out y 4k
.ends

* AND gate in place of a C-element: Y falls with A at every d.
.subckt CEL2_BROKEN A B Y VDD VSS
bout out vss v = v(vdd) * on(v(a), v(vdd)) * on(v(b), v(vdd))
rout out y 4k
.ends
