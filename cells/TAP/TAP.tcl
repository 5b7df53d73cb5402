source layout/draw.tcl

cell::start TAP 2 0
cell::ties
cell::finish {CORE WELLTAP}
