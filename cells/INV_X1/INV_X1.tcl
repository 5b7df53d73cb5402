source layout/draw.tcl

cell::start INV_X1 3 0.30
cell::rows {VSS MMN Y} {VDD MMP Y}
cell::gate 1 5 k1

cell::pin A 1 5 input
cell::pin Y 2 7 output
cell::finish
