# Sizing of CEL2_SS_X1

CEL2_SS_X1 is sized for the least energy per four-phase handshake at 1.2 V. The loop in
`sizing/cel2_ss.tcl` starts from the hand-sized schematic `tests/cases/cel2_ss_start.sch`, redraws
and re-extracts the cell for every point it tries, and runs the two sign-off benches on the
extracted netlist at both corners. Its final point is the committed
`cells/CEL2_SS_X1/CEL2_SS_X1.sch`, and CI runs the loop again and fails when it ends anywhere else.

## Benches

Both benches are plain ngspice decks in `benches/`, which `signoff` runs on the committed cell and
the loop runs on each of its own cells.

| Bench | What it drives | Figures |
|---|---|---|
| `cel2_handshake` | A up, B up (Y rises), A down, B down (Y falls), 1 ns apart, with 60 ps ramps; Y loaded with 5 fF | `energy_fj` (charge from VDD, plus the charge each input source delivers from its rising edge to its falling edge, times VDD), `supply_fj`, `input_fj`, `load_fj` (C·VDD² of the 5 fF), `delay_rise_ps` and `delay_fall_ps` (B at 50 % to Y at 50 %) |
| `cel2_flip` | A and B together from one rail to a level V in 60 ps, Y loaded with 5 fF | `rise_mv`, the least V at which Y has risen 2 ns after the ramp, and `fall_mv`, the greatest V at which Y has fallen; `margin_mv` is the smaller of VDD − `rise_mv` and `fall_mv` |

The flip levels are found by bisection over 0 to VDD in 12 steps, after both ends of the range are
checked. A run whose ends do not bracket the flip, or whose bracket is still wider than 1 mV after
the 12 steps, prints no figures and exits with an error.

The energy definition was checked against a behavioural cell of known capacitance (2 fF on each
input, 3 fF on Y) in `tests/sizing.test`. The hand calculation gives 11.52 fJ from VDD and 5.76 fJ
from the inputs, and the test holds the bench to both within 1 %.

## Search

| Coordinate | Devices | Start (um) | Range (um) | Final (um) |
|---|---|---|---|---|
| stack_p | MP1, MP2 | 1.26 | 0.30 to 1.50 | 1.02 |
| stack_n | MN1, MN2 | 0.84 | 0.30 to 0.87 | 0.60 |
| keeper | MPK, MNK (L = 0.40 um) | 0.15 | 0.15 to 0.45 | 0.15 |
| out_p | MPO | 1.12 | 0.30 to 1.29 | 0.94 |
| out_n | MNO | 0.74 | 0.30 to 0.90 | 0.56 |

The search is a coordinate search with the step schedule 0.12, 0.06 and 0.03 um and a count of 24
evaluations, the start included. It would stop short of the count only if a whole pass at the last
step found no new point inside the ranges. Each step makes one pass over the coordinates, and the
last step repeats until the count is spent. A coordinate moves
first in the direction that last lowered the energy (down at the start), keeps moving while each
move lowers it, and tries the other direction only when its first move fails. A point is feasible
when:

- the flip margin is at least 150 mV at both corners (the specification's cel2_flip_margin);
- the B-to-Y rise and fall delays are within 1.2 times the start's, corner by corner;
- the cell is no larger than the start and Magic's DRC finds no error.

Below 0.30 um a contacted diffusion is taller than its gate, and Magic flags the step. The upper
ends of the ranges are the widest widths that Magic draws clean with the other devices at their
start widths. Each end was drawn and extracted that way, one coordinate at a time, before the
ranges were set. The layout script's X wires start on their straps, so the cell stays connected
when the stack narrows. A point that Magic cannot draw or that `signoff extract` cannot match
stops the loop with an error.

## Results

These figures are from the CI run of commit 902dc15 on two cores, where the loop took 163 s. The
energy is per 0-1-0 handshake into 5 fF, and the delays run from B. `signoff` measured the same
energies, delays and margins on the committed cell in that run.

| Figure | Start, typ | Final, typ | Start, slow | Final, slow |
|---|---|---|---|---|
| Energy (fJ) | 38.287 | 35.381 | 30.185 | 27.778 |
| B to Y rise (ps) | 88.96 | 104.07 | 134.68 | 159.96 |
| B to Y fall (ps) | 119.58 | 140.89 | 178.40 | 210.17 |
| Flip margin (mV) | 367.7 | 319.3 | 330.6 | 290.8 |
| Area (um2) | 14.52 | 14.52 | 14.52 | 14.52 |

The final point saves 7.6 % of the start's energy at 1.2 V (8.0 % at the slow corner), which is
short of the 10 % stretch target of the specification. The miss is printed by `signoff` and listed
in `signoff/pending`.

Of the final 35.38 fJ at the typical corner, 7.20 fJ is C·VDD² of the 5 fF load and 28.18 fJ is
the cell's own: 20.96 fJ more from VDD and 7.22 fJ from the input sources. At the start the cell's
own share was 31.09 fJ (21.64 fJ from VDD and 8.85 fJ from the inputs).

The delay bound stops the search. The last moves that failed were all on it: out_p at 0.88 um
gives a typical rise of 106.89 ps against 106.75 ps allowed, out_n at 0.50 um a typical fall of
145.38 ps against 143.50 ps, and stack_p at 0.99 um a typical fall of 144.08 ps. Every wider keeper
raised the energy and lowered the margin (0.27 um: 44.24 fJ and 182.5 mV at the slow corner), so
the keeper stays at the kit's least width.

Two probes were run outside the loop on this machine and are not part of CI. The same search with
the schedule 0.24, 0.12, 0.06 and 0.03 um and 43 evaluations ended at 35.267 fJ (7.9 %), so a
longer search gains little. A keeper 0.52 um long instead of 0.40 um raised the energy of the final
point from 35.46 to 35.55 fJ, and Magic flagged the longer gate, so the keeper length is not a
coordinate.

## Path

The table is printed by `sizing/path.tcl` from `build/sizing/record.csv` of the same run. Energy and
delays are at the typical corner.

| Eval | Move | stack_p | stack_n | keeper | out_p | out_n | Energy (fJ) | B to Y rise (ps) | B to Y fall (ps) | Margin, slow (mV) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| E01 | start | 1.26 | 0.84 | 0.15 | 1.12 | 0.74 | 38.287 | 88.96 | 119.58 | 330.6 | start |
| E02 | stack_p, 0.12 | 1.14 | 0.84 | 0.15 | 1.12 | 0.74 | 37.961 | 88.03 | 128.06 | 313.0 | kept |
| E03 | stack_p, 0.12 | 1.02 | 0.84 | 0.15 | 1.12 | 0.74 | 37.712 | 87.11 | 139.16 | 292.1 | kept |
| E04 | stack_p, 0.12 | 0.90 | 0.84 | 0.15 | 1.12 | 0.74 | 37.581 | 86.16 | 154.35 | 267.1 | infeasible |
| E05 | stack_n, 0.12 | 1.02 | 0.72 | 0.15 | 1.12 | 0.74 | 36.953 | 93.56 | 137.04 | 292.4 | kept |
| E06 | stack_n, 0.12 | 1.02 | 0.60 | 0.15 | 1.12 | 0.74 | 36.208 | 102.72 | 134.92 | 292.7 | kept |
| E07 | stack_n, 0.12 | 1.02 | 0.48 | 0.15 | 1.12 | 0.74 | 35.485 | 116.60 | 132.80 | 292.7 | infeasible |
| E08 | keeper, 0.12 | 1.02 | 0.60 | 0.27 | 1.12 | 0.74 | 44.243 | 110.95 | 188.16 | 182.5 | infeasible |
| E09 | out_p, 0.12 | 1.02 | 0.60 | 0.15 | 1.00 | 0.74 | 35.865 | 105.33 | 132.95 | 293.7 | infeasible |
| E10 | out_p, 0.12 | 1.02 | 0.60 | 0.15 | 1.24 | 0.74 | 36.564 | 100.76 | 136.94 | 291.6 | no lower |
| E11 | out_n, 0.12 | 1.02 | 0.60 | 0.15 | 1.12 | 0.62 | 35.979 | 100.88 | 140.37 | 290.6 | kept |
| E12 | out_n, 0.12 | 1.02 | 0.60 | 0.15 | 1.12 | 0.50 | 35.855 | 99.05 | 148.63 | 287.9 | infeasible |
| E13 | stack_p, 0.06 | 0.96 | 0.60 | 0.15 | 1.12 | 0.62 | 35.892 | 100.18 | 147.11 | 278.4 | infeasible |
| E14 | stack_p, 0.06 | 1.08 | 0.60 | 0.15 | 1.12 | 0.62 | 36.090 | 101.53 | 134.57 | 301.4 | no lower |
| E15 | stack_n, 0.06 | 1.02 | 0.54 | 0.15 | 1.12 | 0.62 | 35.614 | 106.85 | 139.29 | 290.6 | infeasible |
| E16 | stack_n, 0.06 | 1.02 | 0.66 | 0.15 | 1.12 | 0.62 | 36.350 | 96.01 | 141.45 | 290.3 | no lower |
| E17 | keeper, 0.06 | 1.02 | 0.60 | 0.21 | 1.12 | 0.62 | 39.395 | 104.81 | 162.06 | 234.9 | infeasible |
| E18 | out_p, 0.06 | 1.02 | 0.60 | 0.15 | 1.06 | 0.62 | 35.805 | 102.06 | 139.34 | 290.8 | kept |
| E19 | out_p, 0.06 | 1.02 | 0.60 | 0.15 | 1.00 | 0.62 | 35.633 | 103.44 | 138.31 | 291.4 | kept |
| E20 | out_p, 0.06 | 1.02 | 0.60 | 0.15 | 0.94 | 0.62 | 35.463 | 105.03 | 137.29 | 292.1 | kept |
| E21 | out_p, 0.06 | 1.02 | 0.60 | 0.15 | 0.88 | 0.62 | 35.298 | 106.89 | 136.28 | 292.7 | infeasible |
| E22 | out_n, 0.06 | 1.02 | 0.60 | 0.15 | 0.94 | 0.56 | 35.381 | 104.07 | 140.89 | 290.8 | final |
| E23 | out_n, 0.06 | 1.02 | 0.60 | 0.15 | 0.94 | 0.50 | 35.331 | 103.12 | 145.38 | 289.5 | infeasible |
| E24 | stack_p, 0.03 | 0.99 | 0.60 | 0.15 | 0.94 | 0.56 | 35.335 | 103.74 | 144.08 | 285.0 | infeasible |

## Checks

- CI runs the loop whole in its own stage and compares its final schematic with the committed one.
- The final energy at the typical corner is compared with the `cel2_handshake` figure that
  `signoff` measures on the committed cell (`make energy-crosscheck`), and must agree within 2 %.
  The input sources give a fifth of the energy, so a bench that dropped their charge would fail.
- The `cel2_sizing` bench (`sizing/saving.tcl`) is run by `signoff` at both corners. It simulates
  the handshake of the committed cell on `signoff`'s own header and netlist, and prints
  `saving_pct` against the start point in the loop's record for the stretch row
  cel2_energy_saving.
- The project row cel2_handshake_energy holds the sized cell at or under the start's 38.29 fJ at
  both corners.
