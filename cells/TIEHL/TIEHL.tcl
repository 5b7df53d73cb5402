source layout/draw.tcl

cell::start TIEHL 4 0.33
cell::rows {GATE_HI MMN_DIODE VSS MMN_LO LO} {HI MMP_HI VDD MMP_DIODE GATE_LO} {} \
    {contacted {GATE_HI GATE_LO}}

# DIODE CONNECTIONS
# The legs into the gate contacts are as tall as the contact pads, to avoid a
# Metal1 notch between pad and strap.
cell::gate 1 4
cell::wire {c0 0.63 c0 t4}
cell::wire {c0 t4 g1 t4} 0.26
cell::gate 3 7
cell::wire {c4 4.41 c4 t7}
cell::wire {g3 t7 c4 t7} 0.26

# OUTPUTS
# The straps of HI and LO are 1.08 apart, which no pair of access columns is,
# so LO steps over to column 3 above its cut.
cell::wire {c4 n4 c4 t4 k3 t4}

cell::pin HI 1 8 output landing
cell::pin LO 3 4 output landing
cell::finish
