source layout/draw.tcl

cell::start TH12_X1 5 0.20
cell::rows {Y MMNO VSS MMNA X MMNB VSS} {Y MMPO VDD MMPA P1 MMPB X}

# X
# The NOR output leaves the N row at column 4 and the P row at column 6, and
# both meet the inverter gate on track 5.
cell::gate 1 5 g1+0.10
cell::wire {g1+0.10 t5 c6 t5}
cell::wire {c4 t2 c4 t5}
cell::wire {c6 t5 c6 t8}

# INPUTS
cell::gate 3 7
cell::gate 5 4 g5+0.10

cell::pin A 2 7 input
cell::pin B 4 4 input
cell::pin Y 1 7 output landing
cell::finish
