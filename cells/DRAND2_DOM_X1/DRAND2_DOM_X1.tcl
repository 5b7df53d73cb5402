source layout/draw.tcl

# The pull-down sits in its guard ring between the true rail's inverter and
# keeper on the left and the false rail's on the right. No poly crosses the
# ring, so every gate inside it has its contact just under the ring's top, and
# the pins sit on track 5 over the ring.
cell::start DRAND2_DOM_X1 21 0.255
cell::rows \
    {Y_T MMNO_T VSS MMNK_T DT | DT MMNA_T NT1 MMNB_T NT2 MMNF_T VSS MMNF_F1 NF1 MMNA_F DF MMNB_F NF2 MMNF_F2 VSS | DF MMNK_F VSS MMNO_F Y_F} \
    {Y_T MMPO_T VDD MMPK_T DT . DT MMPC_T VDD . - . - . - . DF MMPC_F VDD . - . DF MMPK_F VDD MMPO_F Y_F} \
    {} {base 0.49 least {0 0.425 5 0.85 6 0.455 8 0.35 10 0.35 14 0.35 16 0.55 18 0.60 21 0.85 26 0.425}}

set inside 1.64
set bar 2.45
cell::ring 6 20 1.86

# TRUE RAIL INVERTER AND KEEPER
cell::gate 1 5
cell::gate 3 7
cell::wire {c4 t5 g1 t5}
cell::wire {c0 t7 g3 t7}

# FALSE RAIL INVERTER AND KEEPER
cell::gate 25 5
cell::gate 23 7
cell::wire {c22 t5 g25 t5}
cell::wire {c26 t7 g23 t7}
cell::wire {c16 t8 c22 t8}

# INPUTS
cell::gate 7 $inside "" n
cell::gate 9 $inside "" n
cell::gate 15 $inside k11 n
cell::gate 17 $inside k13 n
cell::wire [list g7 $inside g7 t5]
cell::wire [list g9 $inside g9 t5]
cell::wire [list k11 $inside k11 t5]
cell::wire [list k13 $inside k13 t5]

# EN: both precharge gates share one poly bar under the DF strap
cell::gate 11 $inside "" n
cell::gate 13 $inside k10 n
cell::gate 19 $inside "" n
cell::stem 7 p $bar
cell::stem 17 p $bar
cell::poly [list g7 $bar g19 $bar]
cell::contact [cell::x k10] $bar
cell::contact [cell::x g19] $bar
cell::wire [list g11 $inside k10 $inside] 0.26
cell::wire [list k10 $inside k10 $bar]
cell::wire [list g19 $inside g19 $bar]

cell::probe DT c6 t6
cell::probe DF c16 t6

cell::pin A_T 7 5 input landing
cell::pin B_T 8 5 input landing
cell::pin EN 10 5 input
cell::pin A_F 11 5 input landing
cell::pin B_F 13 5 input
cell::pin Y_T 1 3 output landing
cell::pin Y_F 20 3 output landing
cell::finish
