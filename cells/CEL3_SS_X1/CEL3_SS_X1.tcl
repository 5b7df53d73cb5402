source layout/draw.tcl

# The inner stack columns are widened so that the pad of the middle gate keeps
# Gat.b to the A and C gates on both sides.
cell::start CEL3_SS_X1 7 0.13
cell::rows {VSS MMN1 N1 MMN2 N2 MMN3 X MMNK VSS MMNO Y} \
    {VDD MMP1 P1 MMP2 P2 MMP3 X MMPK VDD MMPO Y} {X} {least {2 0.265 4 0.265}}

# INPUTS
cell::gate 1 5 k1
cell::gate 3 3
cell::gate 5 6 k3

# X TO THE OUTPUT INVERTER
cell::gate 9 4 g9-0.145
cell::gate 9 7 g9-0.145
cell::wire {c6 n6 c6 t4 g9-0.145 t4}
cell::wire {c6 p6 c6 t7 g9-0.145 t7}

# KEEPER
cell::gate 7 6
cell::wire {c10 t6 g7 t6}

cell::pin A 1 5 input
cell::pin B 2 3 input
cell::pin C 3 6 input
cell::pin Y 4 6 output landing
cell::finish
