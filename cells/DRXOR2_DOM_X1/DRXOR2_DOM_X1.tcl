source layout/draw.tcl

# Both pull-downs sit in one guard ring, each rail's two branches on either
# side of its node, so DT and DF leave the ring in the middle of their rails.
# DT and DF reach the inverters on track 9, and every input gate under those
# wires crosses below them on a poly bar. The precharge PMOS is 0.50 um wide so
# that its source contact stays clear of track 9.
cell::start DRXOR2_DOM_X1 28 0.29
cell::rows \
    {Y_T MMNO_T VSS MMNK_T DT | VSS MMNF_T1 FT1 MMNA_T1 NT1 MMNB_T1 DT MMNB_T2 NT2 MMNA_T2 FT2 MMNF_T2 VSS MMNF_F1 FF1 MMNA_F1 NF1 MMNB_F1 DF MMNB_F2 NF2 MMNA_F2 FF2 MMNF_F2 VSS | DF MMNK_F VSS MMNO_F Y_F} \
    {Y_T MMPO_T VDD MMPK_T DT MMPC_T VDD . - . - . - . - . - . - . - . - . - . - . - . VDD MMPC_F DF MMPK_F VDD MMPO_F Y_F} \
    {} {base 0.49 least {0 0.425 5 0.85 8 0.35 10 0.35 12 0.83 14 0.35 16 0.35 18 0.83 20 0.35 22 0.35 24 0.83 26 0.35 28 0.35 31 0.85 36 0.425}}

set inside 1.64
cell::ring 6 30 1.86

# Poly bar levels above the ring
set en_bar 2.45
set a_true_bar 2.87
set b_false_bar 3.29
set b_true_bar 3.71

# TRUE RAIL INVERTER AND KEEPER
cell::gate 1 5
cell::gate 3 7
cell::wire {c4 t5 g1 t5}
cell::wire {c0 t7 g3 t7}
cell::wire {c12 n12 c12 t9 c4 t9}

# FALSE RAIL INVERTER AND KEEPER
cell::gate 35 5
cell::gate 33 7
cell::wire {c32 t5 g35 t5}
cell::wire {c36 t7 g33 t7}
cell::wire {c24 n24 c24 t9 c32 t9}

# EN: both precharge gates and the four feet on one bar
cell::stem 5 p $en_bar
cell::stem 31 p $en_bar
cell::poly [list g5 $en_bar g31 $en_bar]
foreach i {7 29} {
    cell::gate $i $inside "" n
    cell::wire [list g$i $inside g$i $en_bar]
    cell::contact [cell::x g$i] $en_bar
}
cell::stem 17 n $inside
cell::stem 19 n $inside
cell::poly [list g17 $inside g19 $inside]
cell::contact [cell::x c18] $inside
cell::wire [list c18 $inside c18 $en_bar]
cell::contact [cell::x c18] $en_bar

# INPUTS
# A_F joins its gates on track 7 between the rails. A_T and B_F cross under
# DT on their bars. B_T crosses under DF on the B_F level and rises to its own
# bar, because the B_F bar holds that level further left.
foreach {i level} [list 9 $a_true_bar 27 $a_true_bar 11 $b_false_bar 23 $b_false_bar \
        13 $b_true_bar 25 $b_false_bar] {
    cell::gate $i $inside "" n
    cell::wire [list g$i $inside g$i $level]
    cell::contact [cell::x g$i] $level
}
cell::poly [list g9 $a_true_bar g27 $a_true_bar]
cell::poly [list g11 $b_false_bar g23 $b_false_bar]
cell::poly [list g25 $b_false_bar g25 $b_true_bar g13 $b_true_bar]
foreach i {15 21} {
    cell::gate $i $inside "" n
}
cell::wire [list g15 $inside g15 t7 g21 t7 g21 $inside]

cell::probe DT c12 t6
cell::probe DF c24 t6

cell::pin A_T 8 5 input landing
cell::pin B_F 9 5 input landing
cell::pin B_T 11 5 input landing
cell::pin A_F 12 5 input landing
cell::pin EN 14 5 input landing
cell::pin Y_T 1 3 output landing
cell::pin Y_F 27 3 output landing
cell::finish
