source layout/draw.tcl

cell::start FILL1 1 0
cell::finish {CORE SPACER}
