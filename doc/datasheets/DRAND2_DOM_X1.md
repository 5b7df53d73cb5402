# DRAND2_DOM_X1

DRAND2_DOM_X1 is a dual-rail domino AND2 with inputs A_T, A_F, B_T, B_F and EN, and outputs Y_T and Y_F. The pull-down is footed and sits in a ptap1 guard ring, and each dynamic node has a full keeper.

![DRAND2_DOM_X1 layout](DRAND2_DOM_X1.svg)

The cell is 10.08 x 5.04 um (21 sites of birch12t) with an area of 50.80 um2.

Figures are given at the corners typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), and tables are read at input slew 0.1 ns and load 12 fF.

## Function

EN low precharges the dynamic nodes, so Y_T and Y_F are 0 (null). With EN high the cell evaluates, and each output rises once its function is true (`Y_T = EN&A_T&B_T` and `Y_F = EN&(A_F|B_F)`). The output then holds until EN falls, even when the inputs return to null. Legal inputs never have both rails of a pair high, and they rise only while EN is high.

The table gives the outputs reached from precharge for each legal input set with EN high.

| A_T | A_F | B_T | B_F | Y_T | Y_F |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 0 | 0 |
| 0 | 0 | 0 | 1 | 0 | 1 |
| 1 | 0 | 0 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 | 1 | 0 |
| 1 | 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 0 | 0 | 1 |
| 0 | 1 | 1 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 | 0 | 1 |

## Pins

| Pin | Direction | C typ (fF) | C slow (fF) | Max. load (fF) |
|---|---|---|---|---|
| A_T | input | 1.28 | 1.25 |  |
| A_F | input | 1.38 | 1.34 |  |
| B_T | input | 1.23 | 1.20 |  |
| B_F | input | 1.32 | 1.28 |  |
| EN | input | 6.33 | 6.09 |  |
| Y_T | output |  |  | 300 |
| Y_F | output |  |  | 300 |

## Timing

Delay runs from 50 % of the input to 50 % of the output, and transition is the 20 % to 80 % time of the output.

| From | Y_T edge | When | Delay typ (ps) | Delay slow (ps) | Transition typ (ps) | Transition slow (ps) |
|---|---|---|---|---|---|---|
| A_T | rise | EN&B_T | 145.6 | 213.2 | 71.3 | 110.2 |
| B_T | rise | EN&A_T | 148.5 | 220.5 | 71.3 | 110.2 |
| EN | rise | A_T&B_T | 150.3 | 226.5 | 71.3 | 110.2 |
| EN | fall | A_T&B_T | 222.3 | 323.8 | 103.2 | 167.7 |

| From | Y_F edge | When | Delay typ (ps) | Delay slow (ps) | Transition typ (ps) | Transition slow (ps) |
|---|---|---|---|---|---|---|
| A_F | rise | EN&!B_F | 133.5 | 192.0 | 67.8 | 104.6 |
| B_F | rise | EN&!A_F | 133.1 | 191.3 | 67.8 | 104.6 |
| EN | rise | A_F&!B_F | 134.6 | 197.4 | 67.8 | 104.5 |
| EN | fall | A_F&!B_F | 221.5 | 323.0 | 103.2 | 167.5 |
| EN | rise | !A_F&B_F | 135.3 | 198.5 | 67.8 | 104.6 |
| EN | fall | !A_F&B_F | 222.7 | 325.2 | 103.3 | 167.7 |

## Energy

Internal energy of each arc, from the Liberty rise_power and fall_power tables, leaves out the energy that charges the load.

| From | Y_T edge | When | Energy typ (fJ) | Energy slow (fJ) |
|---|---|---|---|---|
| A_T | rise | EN&B_T | 8.46 | 6.70 |
| B_T | rise | EN&A_T | 8.48 | 6.71 |
| EN | rise | A_T&B_T | 6.01 | 4.81 |
| EN | fall | A_T&B_T | 19.99 | 15.13 |

| From | Y_F edge | When | Energy typ (fJ) | Energy slow (fJ) |
|---|---|---|---|---|
| A_F | rise | EN&!B_F | 8.36 | 6.59 |
| B_F | rise | EN&!A_F | 8.38 | 6.60 |
| EN | rise | A_F&!B_F | 6.04 | 4.81 |
| EN | fall | A_F&!B_F | 19.63 | 14.90 |
| EN | rise | !A_F&B_F | 6.03 | 4.80 |
| EN | fall | !A_F&B_F | 19.85 | 15.10 |

The energy drawn from VDD for one precharge-evaluate cycle of each rail into 12 fF was computed from the characteriser's results as the internal energies of the evaluate arc (EN rising) and the precharge arc (EN falling) under the same condition plus C·VDD² of the load. The evaluate arc is characterised with the data inputs already high, so the cycle leaves out their own edges.
Input edges that move no output are not counted, and Liberty gives their energy as internal power on the input pins.

| Corner | VDD (V) | C·VDD² (fJ) | Cycle of Y_T (fJ) | Cycle of Y_F when A_F&!B_F (fJ) | Cycle of Y_F when !A_F&B_F (fJ) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 1.20 | 17.28 | 43.28 | 42.95 | 43.16 |
| slow_1p08V_125C | 1.08 | 14.00 | 33.95 | 33.71 | 33.90 |

## Leakage

| State | Leakage typ (pW) | Leakage slow (pW) |
|---|---|---|
| !EN&!A_T&!A_F&!B_T&!B_F | 233.4 | 1510.9 |
| EN&A_T&!A_F&B_T&!B_F&!Y_F | 400.0 | 1401.3 |
| EN&!A_T&A_F&!B_T&B_F&!Y_T | 360.1 | 1137.5 |
| EN&!A_T&!A_F&!B_T&!B_F&!Y_T&!Y_F | 334.3 | 1762.2 |
| EN&!A_T&!A_F&!B_T&!B_F&Y_T&!Y_F | 344.3 | 1391.9 |
| EN&!A_T&!A_F&!B_T&!B_F&!Y_T&Y_F | 304.4 | 1128.1 |
| Mean | 329.4 | 1388.7 |

## Keeper

Each rail's keeper is ratioed against two devices. When the rail evaluates, the weakest single branch of its pull-down must overpower the keeper PMOS, and when EN goes low on an evaluated node, the precharge PMOS must overpower the keeper NMOS. The currents were taken from ngspice operating points on the extracted netlist with the dynamic node held at VM, the level at which the output inverter, with its output free, gives an output equal to its input. With EN high and the output held low, I_keeperP is the node current with the inputs null and I_eval is its change when the branch's inputs rise. With the output held high, I_keeperN is the node current with EN high and I_precharge is its change when EN goes low.

| Corner | Rail | VM (mV) | Weakest branch | I_eval / I_keeperP | I_precharge / I_keeperN |
|---|---|---|---|---|---|
| typ_1p20V_25C | Y_T (DT) | 635.9 | A_T&B_T | 9.31 | 2.92 |
| typ_1p20V_25C | Y_F (DF) | 635.9 | A_F | 13.48 | 2.92 |
| slow_1p08V_125C | Y_T (DT) | 573.9 | A_T&B_T | 9.98 | 3.36 |
| slow_1p08V_125C | Y_F (DF) | 573.9 | A_F | 14.43 | 3.36 |

The keeper margin is stated at the slow corner (slow_1p08V_125C), where the weakest branch carries 9.98 (Y_T) and 14.43 (Y_F) times the keeper PMOS current and the precharge PMOS 3.36 (Y_T) and 3.36 (Y_F) times the keeper NMOS current.

## Hold

The hold bench precharges the cell, raises EN with the inputs null (idle), applies each input set that evaluates a rail (evaluation) and returns the inputs to null with EN still high (release), each phase 100 us. The droop is the worst excursion of a held node or output from its rail, read from 10 ns after the phase's last input edge to its end, over every input set. The specification allows 100 mV.

| Corner | Idle (mV) | Evaluation (mV) | Release (mV) | Worst (mV) |
|---|---|---|---|---|
| typ_1p20V_25C | 0.05 | 0.80 | 0.16 | 0.80 |
| slow_1p08V_125C | 0.10 | 0.91 | 0.18 | 0.91 |

An input edge couples into a held high node (DT or DF) through the top device of a series stack that it turns on or off. The bench reads this dip in the first 10 ns after each edge as kick_mv, and leaves it out of the droop. The node must stay above VM, so the margin is the least room between VDD and the VM of either rail, less the kick.

| Corner | Kick (mV) | VDD − VM (mV) | Margin (mV) |
|---|---|---|---|
| typ_1p20V_25C | 108.3 | 564.1 | 455.8 |
| slow_1p08V_125C | 103.4 | 506.1 | 402.6 |

Generated by char/datasheet.tcl from birch_typ_1p20V_25C.lib, birch_slow_1p08V_125C.lib, DRAND2_DOM_X1.lef and the characteriser's ngspice runs on the extracted netlist, at the stated point (slew 0.1 ns, load 12 fF).
