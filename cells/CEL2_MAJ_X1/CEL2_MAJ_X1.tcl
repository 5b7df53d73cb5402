source layout/draw.tcl

cell::start CEL2_MAJ_X1 8 0.48
cell::rows {Y MMNO VSS MMNB N1 MMNA X MMNY N2 MMNA2 VSS MMNB2 N2} \
    {Y MMPO VDD MMPB P1 MMPA X MMPY P2 MMPA2 VDD MMPB2 P2} {X Y}

# X TO THE OUTPUT INVERTER
# Y, A and B cross column 6 between the two halves of X, which reach the
# inverter gate separately and join through its poly. Each half steps between
# t3 and t4 (t8 and t7) beside column 4, clear of the rail straps in column 2.
cell::gate 1 4 g1-0.105
cell::gate 1 7 g1+0.105
cell::wire {c6 t3 c2+0.345 t3 c2+0.345 t4 g1-0.105 t4}
cell::wire {c6 t8 c2+0.345 t8 c2+0.345 t7 g1+0.105 t7}

# Y TO THE MNY/MPY GATE
# The t4 contact of X sits over column 0, so the N half of Y climbs at the
# left edge instead. At x = 0.24 it keeps M1.b to the same wire in a mirrored
# neighbour.
cell::gate 7 6
cell::wire {c0 t9 c0 t6 g7 t6}
cell::wire {c0 t2 0.24 t2 0.24 t6 c0 t6}

# INPUTS
# The contacts of columns 3 and 5 lean apart to keep Gat.b between their pads.
cell::gate 5 4 g5+0.125
cell::gate 9 4
cell::wire {g5+0.125 t4 g9 t4}
cell::gate 3 5 g3-0.115
cell::gate 11 5
cell::wire {g3-0.115 t5 g11 t5}

# PARALLEL PAIR
cell::wire {c8 t2 c8 t3 c12 t3 c12 t2}
cell::wire {c8 t10 c8 t8 c12 t8 c12 t10}

cell::pin A 4 4 input landing
cell::pin B 3 5 input
cell::pin Y 1 6 output
cell::finish
