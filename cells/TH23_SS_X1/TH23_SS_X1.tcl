source layout/draw.tcl

# Column 10 is widened so that the C contact on column 11 clears the B gate in
# column 9, and column 12 so that the X strap keeps M1.b to the C wire.
cell::start TH23_SS_X1 10 0.12
cell::rows {VSS MMNC2 N3 MMNA2 X MMNA N1 MMNB VSS MMNB2 N2 MMNC X MMNK VSS MMNO Y} \
    {- . - . VDD MMPA P1 . P1 MMPB P2 MMPC X MMPK VDD MMPO Y} {} {least {10 0.34 12 0.45}}

# A AND B
# The N-only gates of columns 3 and 7 join the shared gates beside them on a
# poly bar under the tracks.
cell::stem 3 n 1.05
cell::poly {g3+0.015 1.05 g5-0.015 1.05}
cell::gate 5 6
cell::stem 7 n 1.05
cell::poly {g7+0.015 1.05 g9-0.015 1.05}
cell::gate 9 6

# C
cell::gate 1 4 g1-0.085 n
cell::gate 11 4 g11-0.065
cell::wire {g1-0.085 t4 g11-0.065 t4}

# X
cell::wire {c4 n4 c4 t3 c12 t3}
cell::gate 15 5 g15-0.10
cell::wire {c12 t5 g15-0.10 t5}

# KEEPER
cell::gate 13 7
cell::wire {g13 t7 c16 t7}

cell::pin A 3 6 input
cell::pin B 5 6 input
cell::pin C 2 4 input
cell::pin Y 9 7 output
cell::finish
