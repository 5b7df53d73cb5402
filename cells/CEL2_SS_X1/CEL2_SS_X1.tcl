source layout/draw.tcl

cell::start CEL2_SS_X1 6 0.16
cell::rows {VSS MMN1 N1 MMN2 X MMNK VSS MMNO Y} {VDD MMP1 P1 MMP2 X MMPK VDD MMPO Y} {X}

# INPUTS
cell::gate 1 4 k1
cell::gate 3 5 k2

# X reaches the output inverter's gate twice and crosses the cell on that poly,
# which leaves the middle tracks free for Y on its way back to the keeper. Each
# wire starts on its strap, so it follows the stack's width.
cell::gate 7 4 g7-0.145
cell::gate 7 7 g7-0.145
cell::wire {c4 n4 c4 t4 g7-0.145 t4}
cell::wire {c4 p4 c4 t7 g7-0.145 t7}

# KEEPER
cell::gate 5 6
cell::wire {c8 t6 g5 t6}

cell::pin A 1 4 input
cell::pin B 2 5 input
cell::pin Y 5 6 output landing
cell::finish
