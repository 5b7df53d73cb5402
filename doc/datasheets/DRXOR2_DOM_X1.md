# DRXOR2_DOM_X1

DRXOR2_DOM_X1 is a dual-rail domino XOR2 with inputs A_T, A_F, B_T, B_F and EN, and outputs Y_T and Y_F. Each rail pulls down through two branches of the minterms, each with its own foot, in a ptap1 guard ring, and each dynamic node has a full keeper.

![DRXOR2_DOM_X1 layout](DRXOR2_DOM_X1.svg)

The cell is 13.44 x 5.04 um (28 sites of birch12t) with an area of 67.74 um2.

Figures are given at the corners typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), and tables are read at input slew 0.1 ns and load 12 fF.

## Function

EN low precharges the dynamic nodes, so Y_T and Y_F are 0 (null). With EN high the cell evaluates, and each output rises once its function is true (`Y_T = EN&(A_T&B_F|A_F&B_T)` and `Y_F = EN&(A_T&B_T|A_F&B_F)`). The output then holds until EN falls, even when the inputs return to null. Legal inputs never have both rails of a pair high, and they rise only while EN is high.

The table gives the outputs reached from precharge for each legal input set with EN high.

| A_T | A_F | B_T | B_F | Y_T | Y_F |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 0 | 0 |
| 0 | 0 | 0 | 1 | 0 | 0 |
| 1 | 0 | 0 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 0 | 0 | 0 |
| 0 | 1 | 1 | 0 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 | 1 |

## Pins

| Pin | Direction | C typ (fF) | C slow (fF) | Max. load (fF) |
|---|---|---|---|---|
| A_T | input | 3.86 | 3.77 |  |
| A_F | input | 2.92 | 2.83 |  |
| B_T | input | 3.51 | 3.47 |  |
| B_F | input | 3.47 | 3.42 |  |
| EN | input | 8.12 | 7.82 |  |
| Y_T | output |  |  | 300 |
| Y_F | output |  |  | 300 |

## Timing

Delay runs from 50 % of the input to 50 % of the output, and transition is the 20 % to 80 % time of the output.

| From | Y_T edge | When | Delay typ (ps) | Delay slow (ps) | Transition typ (ps) | Transition slow (ps) |
|---|---|---|---|---|---|---|
| A_T | rise | EN&B_F | 157.7 | 235.6 | 72.4 | 112.0 |
| B_F | rise | EN&A_T | 155.4 | 229.4 | 72.4 | 112.0 |
| A_F | rise | EN&B_T | 157.4 | 235.3 | 72.4 | 112.0 |
| B_T | rise | EN&A_F | 155.5 | 229.5 | 72.4 | 112.0 |
| EN | rise | A_T&B_F | 159.1 | 241.3 | 72.4 | 112.0 |
| EN | fall | A_T&B_F | 275.8 | 403.6 | 112.3 | 180.1 |
| EN | rise | A_F&B_T | 159.1 | 241.3 | 72.4 | 112.0 |
| EN | fall | A_F&B_T | 275.8 | 403.6 | 112.3 | 180.1 |

| From | Y_F edge | When | Delay typ (ps) | Delay slow (ps) | Transition typ (ps) | Transition slow (ps) |
|---|---|---|---|---|---|---|
| A_T | rise | EN&B_T | 157.3 | 235.1 | 72.3 | 111.9 |
| B_T | rise | EN&A_T | 155.2 | 229.0 | 72.3 | 111.9 |
| A_F | rise | EN&B_F | 157.1 | 234.7 | 72.3 | 111.9 |
| B_F | rise | EN&A_F | 154.7 | 228.2 | 72.3 | 111.9 |
| EN | rise | A_T&B_T | 158.8 | 240.7 | 72.3 | 111.8 |
| EN | fall | A_T&B_T | 275.2 | 402.7 | 112.1 | 179.9 |
| EN | rise | A_F&B_F | 158.8 | 240.7 | 72.3 | 111.8 |
| EN | fall | A_F&B_F | 275.2 | 402.8 | 112.1 | 179.9 |

## Energy

Internal energy of each arc, from the Liberty rise_power and fall_power tables, leaves out the energy that charges the load.

| From | Y_T edge | When | Energy typ (fJ) | Energy slow (fJ) |
|---|---|---|---|---|
| A_T | rise | EN&B_F | 7.79 | 6.10 |
| B_F | rise | EN&A_T | 7.44 | 5.84 |
| A_F | rise | EN&B_T | 8.16 | 6.40 |
| B_T | rise | EN&A_F | 7.17 | 5.62 |
| EN | rise | A_T&B_F | 6.13 | 4.85 |
| EN | fall | A_T&B_F | 22.82 | 17.30 |
| EN | rise | A_F&B_T | 6.13 | 4.85 |
| EN | fall | A_F&B_T | 22.82 | 17.30 |

| From | Y_F edge | When | Energy typ (fJ) | Energy slow (fJ) |
|---|---|---|---|---|
| A_T | rise | EN&B_T | 7.78 | 6.10 |
| B_T | rise | EN&A_T | 7.17 | 5.62 |
| A_F | rise | EN&B_F | 8.15 | 6.40 |
| B_F | rise | EN&A_F | 7.38 | 5.79 |
| EN | rise | A_T&B_T | 6.12 | 4.84 |
| EN | fall | A_T&B_T | 22.75 | 17.25 |
| EN | rise | A_F&B_F | 6.12 | 4.84 |
| EN | fall | A_F&B_F | 22.75 | 17.25 |

The energy drawn from VDD for one precharge-evaluate cycle of each rail into 12 fF was computed from the characteriser's results as the internal energies of the evaluate arc (EN rising) and the precharge arc (EN falling) under the same condition plus C·VDD² of the load. The evaluate arc is characterised with the data inputs already high, so the cycle leaves out their own edges.
Input edges that move no output are not counted, and Liberty gives their energy as internal power on the input pins.

| Corner | VDD (V) | C·VDD² (fJ) | Cycle of Y_T when A_T&B_F (fJ) | Cycle of Y_T when A_F&B_T (fJ) | Cycle of Y_F when A_T&B_T (fJ) | Cycle of Y_F when A_F&B_F (fJ) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1.20 | 17.28 | 46.23 | 46.23 | 46.15 | 46.15 |
| slow_1p08V_125C | 1.08 | 14.00 | 36.15 | 36.15 | 36.08 | 36.09 |

## Leakage

| State | Leakage typ (pW) | Leakage slow (pW) |
|---|---|---|
| !EN&!A_T&!A_F&!B_T&!B_F | 227.6 | 1499.8 |
| EN&A_T&!A_F&!B_T&B_F&!Y_F | 446.4 | 1332.5 |
| EN&A_T&!A_F&B_T&!B_F&!Y_T | 446.4 | 1332.5 |
| EN&!A_T&!A_F&!B_T&!B_F&!Y_T&!Y_F | 332.7 | 1576.6 |
| EN&!A_T&!A_F&!B_T&!B_F&Y_T&!Y_F | 330.7 | 1106.3 |
| EN&!A_T&!A_F&!B_T&!B_F&!Y_T&Y_F | 330.7 | 1106.3 |
| Mean | 352.4 | 1325.7 |

## Keeper

Each rail's keeper is ratioed against two devices. When the rail evaluates, the weakest single branch of its pull-down must overpower the keeper PMOS, and when EN goes low on an evaluated node, the precharge PMOS must overpower the keeper NMOS. The currents were taken from ngspice operating points on the extracted netlist with the dynamic node held at VM, the level at which the output inverter, with its output free, gives an output equal to its input. With EN high and the output held low, I_keeperP is the node current with the inputs null and I_eval is its change when the branch's inputs rise. With the output held high, I_keeperN is the node current with EN high and I_precharge is its change when EN goes low.

| Corner | Rail | VM (mV) | Weakest branch | I_eval / I_keeperP | I_precharge / I_keeperN |
|---|---|---|---|---|---|
| typ_1p20V_25C | Y_T (DT) | 635.9 | A_T&B_F | 9.31 | 2.30 |
| typ_1p20V_25C | Y_F (DF) | 635.9 | A_T&B_T | 9.31 | 2.30 |
| slow_1p08V_125C | Y_T (DT) | 573.9 | A_T&B_F | 9.98 | 2.62 |
| slow_1p08V_125C | Y_F (DF) | 573.9 | A_T&B_T | 9.98 | 2.62 |

The keeper margin is stated at the slow corner (slow_1p08V_125C), where the weakest branch carries 9.98 (Y_T) and 9.98 (Y_F) times the keeper PMOS current and the precharge PMOS 2.62 (Y_T) and 2.62 (Y_F) times the keeper NMOS current.

## Hold

The hold bench precharges the cell, raises EN with the inputs null (idle), applies each input set that evaluates a rail (evaluation) and returns the inputs to null with EN still high (release), each phase 100 us. The droop is the worst excursion of a held node or output from its rail, read from 10 ns after the phase's last input edge to its end, over every input set. The specification allows 100 mV.

| Corner | Idle (mV) | Evaluation (mV) | Release (mV) | Worst (mV) |
|---|---|---|---|---|
| typ_1p20V_25C | 0.01 | 1.41 | 0.17 | 1.41 |
| slow_1p08V_125C | 0.06 | 1.81 | 0.18 | 1.81 |

An input edge couples into a held high node (DT or DF) through the top device of a series stack that it turns on or off. The bench reads this dip in the first 10 ns after each edge as kick_mv, and leaves it out of the droop. The node must stay above VM, so the margin is the least room between VDD and the VM of either rail, less the kick.

| Corner | Kick (mV) | VDD − VM (mV) | Margin (mV) |
|---|---|---|---|
| typ_1p20V_25C | 119.9 | 564.1 | 444.2 |
| slow_1p08V_125C | 113.9 | 506.1 | 392.2 |

Generated by char/datasheet.tcl from birch_typ_1p20V_25C.lib, birch_slow_1p08V_125C.lib, DRXOR2_DOM_X1.lef and the characteriser's ngspice runs on the extracted netlist, at the stated point (slew 0.1 ns, load 12 fF).
