# birch-keeper

birch-keeper is a library of C-elements, threshold cells and dual-rail domino cells for IHP SG13G2
at 1.2 V, for four-phase self-timed datapaths. Each cell starts as an xschem schematic with its
W, L and finger count on the device symbols. Tcl procedures read those sizes from the schematic
netlist and draw the cell in Magic with the PDK's tech file on our own 12-track site.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists every schematic, draws every cell, extracts it with `signoff extract`, characterises it, writes LEF, Liberty, Verilog and datasheets, places and routes the block muller4 and runs the sizing loop, all under `build/` |
| `make block` | places and routes muller4 and NAIVE_CEL with OpenROAD and merges their GDS (`build/block/muller4/`, `build/block/naive_cel/`) |
| `make naive` | extracts the routed NAIVE_CEL with `signoff extract signoff/naive_cel.toml NAIVE_CEL` |
| `make sizing` | runs the sizing loop of CEL2_SS_X1 (`build/sizing/`) and fails when it ends on another schematic than the committed one |
| `make droop-crosscheck` | draws the keeper-cut copy of DRAND2_DOM_X1 from its fault patch and compares the unkept DT's slope with I_leak/C (`build/crosscheck/droop.txt`) |
| `make delay2-crosscheck` | compares delay2 of the last naive_cel sign-off run with the kit's Liberty delays (`build/crosscheck/delay2.txt`) |
| `make study` | reruns the environment bench over a grid of d on the netlists of the last sign-off runs and writes the study page, its plot and the sweep (`build/study/`) |
| `make check` | runs our own tests, `make`, the INV_X1 energy cross-check, both blocks, the sizing loop, `signoff run` on `signoff/birch.toml` and `signoff/naive_cel.toml`, then the loop's energy against signoff's (`make energy-crosscheck`), the droop and delay2 cross-checks and the study, timing each stage into `build/stages.txt` |
| `make views` | copies the rebuilt LEF, Liberty, Verilog and datasheets over the committed ones in `views/` and `doc/datasheets` |
| `bash .ci/run` | what CI runs: installs the Debian packages, runs `make check`, prints `signoff/pending`, the stage times and the verdict of each configuration |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (1.6c was used). We
configure it in `signoff/birch.toml` for the library and `signoff/naive_cel.toml` for the naive
C-element of kit cells. Each includes the locked limits of the specification in its own
`signoff/NAME.limits.toml`, and CI runs both whole. The last line that `signoff run` prints is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, with its reason. That list also names every part of the plan that is not built
yet, and no release is cut while it holds a row.

## Tools

| Tool | Version used | Note |
|---|---|---|
| xschem | 3.4.7 | the plan names xschem 3.4, and the machine serves 3.4.7 |
| Magic | 8.3.629 | |
| Netgen | 1.5.321 | run by `signoff` |
| KLayout | 0.30.8 | the PDK's DRC deck, run by `signoff`, the datasheets' layout pictures and the block's GDS |
| OpenROAD | 26Q2 | placement and routing of the block |
| Icarus Verilog | 13.0 | the hold test of DRAND2_DOM_X1 and the muller4 testbench |
| ngspice | 45 | the characteriser, one thread a run |
| Tcl | 8.6.16 with tcltest 2.5 | |
| IHP SG13G2 PDK | 0.3.0, in `$PDK_ROOT/ihp-sg13g2` | |
| signoff | 1.6c | |
| matplotlib | 3.10.1, Debian's `python3-matplotlib` for `/usr/bin/python3` | the study's plot |

The PDK's `.spiceinit` and `xschemrc` read `$PDK`, which is `sky130A` on this machine, so the
Makefile sets `PDK=ihp-sg13g2`. xschem needs `$HOME/.xschem`, which the Makefile creates.

## Cells

| Cell | Function | Sites | Area (um2) |
|---|---|---|---|
| INV_X1 | Y = !A | 3 | 7.26 |
| TAP | NWell and substrate ties | 2 | 4.84 |
| FILL1 | filler, rails, NWell and pSD only | 1 | 2.42 |
| TH12_X1 | Y = A \| B, the validity of a rail pair | 5 | 12.10 |
| CEL2_SS_X1 | C-element, semi-static, weak-inverter keeper | 6 | 14.52 |
| CEL2_MAJ_X1 | C-element as a majority gate with feedback | 8 | 19.35 |
| DRAND2_DOM_X1 | dual-rail domino AND2, footed, full keeper on each rail | 21 | 50.80 |
| DRXOR2_DOM_X1 | dual-rail domino XOR2 from the minterms, a foot on each branch, full keeper on each rail | 28 | 67.74 |
| CEL3_SS_X1 | three-input C-element, semi-static, weak-inverter keeper | 7 | 16.93 |
| TH23_SS_X1 | 2-of-3 threshold cell with hysteresis, semi-static, weak-inverter keeper | 10 | 24.19 |
| TIEHL | HI = 1 and LO = 0, each through a device gated by a diode-held node | 4 | 9.68 |

The areas are the `area_um2` figures of `signoff run signoff/birch.toml` on the cells as now
drawn. Every cell is tapless except TAP, which a row needs at both ends and at most every 80
sites. The domino cells tie the substrate themselves through the ptap1 guard ring round their
pull-down, but their NWell still needs a TAP in the row.

## Sizing

CEL2_SS_X1 is sized by `sizing/cel2_ss.tcl` for the least energy per four-phase handshake at 1.2 V,
as `doc/sizing/cel2_ss.md` describes. The loop starts from `tests/cases/cel2_ss_start.sch`. For each
of its 24 evaluations it writes a schematic into `build/sizing/eval_NN/`, netlists it with xschem,
draws it in Magic as `CEL2_SS_X1_ENN` with the cell's own layout script, extracts it with
`signoff extract` on a configuration in that folder, and runs the benches `cel2_handshake` and
`cel2_flip` at both corners in our own ngspice runs (`sizing/bench.tcl`, one thread a run, runs in
parallel up to the cores). `build/sizing/record.csv` holds every evaluation, and
`build/sizing/CEL2_SS_X1.sch` the final point, which must equal the committed schematic.

| Bench | Row | Bound |
|---|---|---|
| `cel2_flip` | cel2_flip_margin (specification) | at least 150 mV at both corners |
| `cel2_handshake` | cel2_handshake_energy (project) | at most 38.29 fJ, the hand-sized start's energy at 1.2 V |
| `cel2_sizing` | cel2_energy_saving (specification, stretch) | at least 10 %: `sizing/saving.tcl` simulates the committed cell's handshake and compares it with the start point in the loop's record |

In the CI run of commit 902dc15 on two cores the loop took 163 s and saved 7.6 % at 1.2 V (38.29
to 35.38 fJ per handshake into 5 fF), so the stretch row is missed and listed in
`signoff/pending`. Until commit a028be9 the pool ran every evaluation after the first on one core,
because GNU nproc honours OMP_NUM_THREADS, which the pool sets to 1 for ngspice. `pool::cores`
now counts the cores without it, and the loop took 84 s in the CI run of commit fa5777c. `signoff` measured the same 35.38 fJ on the committed cell and a flip margin of
290.8 mV at the slow corner.

## Three-input cells and the tie cell

CEL3_SS_X1 and TH23_SS_X1 follow CEL2_SS_X1 and are sized by hand, with the keeper at
CEL2_SS_X1's 0.15/0.40 um. The falling side sets the flip margin, because the three series PMOS
must pull X up against the keeper NMOS, so the PMOS width sets the margin. The NMOS width hardly
moves it and sets the rising delay. On the schematic at ss, CEL3_SS_X1 kept 201 mV with PMOS of
1.02 um and 247 mV with 1.26 um, and its NMOS of 0.42 um gave balanced rising and falling delays.
TH23_SS_X1 takes the same widths and its three NMOS stacks (AB, BC and CA), each of 0.42 um.

| Cell | PMOS stack (um) | NMOS stack (um) | Output inverter P/N (um) |
|---|---|---|---|
| CEL3_SS_X1 | 3 x 1.26 | 3 x 0.42 | 0.94 / 0.56 |
| TH23_SS_X1 | 3 x 1.26 | 6 x 0.42 | 0.94 / 0.56 |

The benches `cel3_flip` and `th23_flip` use the cel2_flip method. TH23_SS_X1 rises from A and B
with C low, its weakest set, and falls from all three. Each has a binding row of our own at 150 mV
at both corners, and a fault that widens both keeper devices to 0.30 um must fail it.

| Cell | Corner | Rise level (mV) | Fall level (mV) | `margin_mv` | Keeper fault (mV) |
|---|---|---|---|---|---|
| CEL3_SS_X1 | typ_1p20V_25C | 818.6 | 264.6 | 264.6 | 67.7 |
| CEL3_SS_X1 | slow_1p08V_125C | 765.2 | 246.3 | 246.3 | 92.8 |
| TH23_SS_X1 | typ_1p20V_25C | 763.8 | 263.7 | 263.7 | 67.4 |
| TH23_SS_X1 | slow_1p08V_125C | 719.0 | 244.2 | 244.2 | 91.8 |

TIEHL drives HI through a PMOS whose gate a diode-connected NMOS holds low, and LO through an NMOS
whose gate a diode-connected PMOS holds high. Its leakage at the characteriser's DC point is
31.9 pW at typ and 9.0 pW at slow (26.6 pA and 8.3 pA from VDD; CI run of 704c988). The library
gives no recovery time for a start with HI and LO at the wrong rails. In such a start the
diode-connected device pulls the output device's gate toward its rail ever more slowly as it nears
a threshold, so the output device drives weakly and the recovery time grows with the load on HI
and LO. A start-up sequence that ties a heavy net to TIEHL must allow for that with its own load.

Each datasheet gives the cell's boundary area against the nearest form of kit cells, read from the
kit's LEF, and the stretch rows cel3_area and th23_area bound the drawn bounding box by the same
forms (`Y = A*B*C + Y*(A + B + C)` of NAND3, OR3 and two NAND2 for CEL3_SS_X1, and
`Y = A*B + B*C + A*C + Y*(A + B + C)` of four NAND2, OR3 and NAND4 for TH23_SS_X1).

## Domino benches

`signoff` runs two benches on each domino cell at both corners, on the extracted netlist with 5 fF
on each output and 60 ps input edges. Every deck runs ngspice on one thread.

| Bench | Row (specification) | Bound |
|---|---|---|
| `drand2_hold`, `drxor2_hold` | drand2_hold, drxor2_hold | `droop_mv` at most 100 mV |
| `drand2_cycle`, `drxor2_cycle` | drand2_cycle, drxor2_cycle | `errors` at most 0 |

- The hold bench precharges the cell and raises EN with the inputs null for 100 us (idle). For
  each input set that evaluates a rail (six for DRAND2_DOM_X1, the four full sets for
  DRXOR2_DOM_X1) it then applies the set for 100 us (evaluation) and returns the inputs to null
  with EN still high for 100 us (release), and precharges again. `droop_mv` is the worst
  excursion from its rail of a held high node, an evaluated low node, a null output or a valid
  output, read from 10 ns after each phase's last edge to its end. The first 10 ns after every
  edge give `kick_mv` instead, the dip that an edge couples into a held high node through the top
  series device. The hold phases run with a largest step of 10 ns.
- The cycle bench applies all nine legal input sets after a precharge and counts in `errors` every
  output that is wrong or later than 1 ns after the input edge, an output that must stay null and
  passes VDD/2, an output that does not hold after the inputs return to null with EN high, and
  one that is not back under 10 % of VDD 1 ns after EN falls. At the slow corner both cells still
  pass with a bound of 0.35 ns.
- `char/figures.tcl` runs the same hold decks on the same netlists for the datasheets, and
  `char/keeper.tcl` gives each rail's switching threshold and keeper ratios from DC operating
  points on a copy of the netlist with DT and DF as ports (`char/expose.tcl`).
- `make droop-crosscheck` draws DRAND2_DOM_X1 with the drand2_keeper_cut patch applied to a copy of
  its script, extracts it with Magic's own commands (`signoff extract` writes no netlist for a
  layout that fails LVS) and compares the slope of the unkept DT at 0.1 V with I_leak/C, where a
  DC point with DT held at 0.1 V gives I_leak and an AC run the node's whole capacitance. It fails
  when they differ by more than 20 %.

In the CI run of commit 57bcccc on two cores, both cells met every row at both corners, and
each keeper-cut fault failed its hold row in the release phase, where the evaluated DT rises with
no keeper NMOS. The worst droop of a good cell lies in the evaluation phase at every corner.

| Cell | Corner | `droop_mv` | `kick_mv` | `errors` | `droop_mv` with the keeper cut |
|---|---|---|---|---|---|
| DRAND2_DOM_X1 | typ_1p20V_25C | 0.80 | 108.3 | 0 | 519.8 |
| DRAND2_DOM_X1 | slow_1p08V_125C | 0.91 | 103.4 | 0 | 1104.9 |
| DRXOR2_DOM_X1 | typ_1p20V_25C | 1.41 | 119.9 | 0 | 368.3 |
| DRXOR2_DOM_X1 | slow_1p08V_125C | 1.81 | 113.9 | 0 | 1116.3 |

The droop cross-check of the same run read a slope of 7.88 mV/us against I_leak/C of 8.03 mV/us
at tt (36.7 pA into 4.57 fF) and 50.0 against 51.0 mV/us at ss (236.9 pA into 4.65 fF). The
extracted wire capacitors are 1.42 fF of that node, and the rest is the devices on it.

## Environment delay

A C-element's output must hold once it has risen while one input falls. The bench
`benches/env.tcl` starts with A and B low, raises A at 0.5 ns and B at 2.0 ns (60 ps ramps, 5 fF
on Y, one ngspice thread a run), and lowers A an environment delay d after Y has risen. d runs
from Y's 50 % rise to A's 50 % fall, as a four-phase environment lowers A only after it has seen
Y rise. A d shorter than the cell's own delay would therefore be no four-phase environment, and a
negative d is only used to bracket the naive form's search. B falls 1.5 ns after A, and the run
ends 1.5 ns later.

- A reference run with A held high gives Y's 50 % time and the B-to-Y delay (`b_to_y_ps`).
- Each run judges three states (Y under 10 % of VDD before B rises, over 90 % 1.5 ns after A
  falls, under 10 % after B falls), and Y's largest drop below the lesser of its own peak and VDD
  from its 50 % time to B's fall (`dip_mv`). Y holds at d when the second state is right and the drop is no more than
  10 % of VDD. The drop is read from Y's 50 % time because the output stage pulls Y some 70 mV
  under ground while B rises, which is no loss of the held state.
- `signoff` runs it as a command with the extracted netlist and the corner's header, once per
  corner. The waves are written by `wrdata` and read in Tcl, and a missing or garbled value, a
  missing crossing or an ngspice error fails the run.

| Bench | Configuration | Search | Figures | Row (specification) |
|---|---|---|---|---|
| `cel2_ss_env`, `cel2_maj_env` | birch, both corners | d at 0, 10, 30, 100, 300 and 1000 ps | `errors` (wrong states of every run), `holds_all`, and `delay1_min_ps` only when a point fails | cel2_ss_env, cel2_maj_env: `errors` at most 0 |
| `naive_env` | naive_cel, three corners | fails at d = -`b_to_y_ps`, holds at 1 ns, then 12 bisection steps to within 1 ps | `delay1_min_ps`, `errors_slow` (wrong states at d = 1 ns), `delay2_ps`, `y_slew_ps` | naive_slow_env: `errors_slow` at most 0, and the stretch rows naive_delay1_min and naive_delay2 |

A library cell that holds at every point reports `holds_all = 1` as its result. A high end that
fails, or a naive low end that holds, stops the bench with an error. delay2 is measured in the
d = 1 ns run from Y's 50 % rise to the 50 % fall of nby, the output of the feedback NAND on B and
Y, and `y_slew_ps` is Y's 20 % to 80 % rise there.

In the CI run of commit fa5777c, both library cells held at every d at both corners:

| Cell | Corner | `b_to_y_ps` | `errors` | `holds_all` | Largest `dip_mv` |
|---|---|---|---|---|---|
| CEL2_SS_X1 | typ_1p20V_25C | 104.07 | 0 | 1 | 2.13 |
| CEL2_SS_X1 | slow_1p08V_125C | 159.89 | 0 | 1 | 2.93 |
| CEL2_MAJ_X1 | typ_1p20V_25C | 94.52 | 0 | 1 | 9.47 |
| CEL2_MAJ_X1 | slow_1p08V_125C | 145.72 | 0 | 1 | 12.71 |

## Delay study of the naive C-element

NAIVE_CEL is the gate-level C-element y = a·b + a·y + b·y of three `sg13g2_nand2_1` and one
`sg13g2_nand3_1`, placed and routed from the kit's cells (see Block) and extracted by
`signoff extract signoff/naive_cel.toml NAIVE_CEL`. LVS matches its 18 devices against
`block/naive_cel/NAIVE_CEL.sch`, and `signoff run signoff/naive_cel.toml` signs it off at three
corners with the naive_env bench. `doc/studies/naive_cel.md` compares it with CEL2_MAJ_X1 and
CEL2_SS_X1 and plots Y's drop against d. That page and its plot are written by
`study/naive_cel.tcl` and `study/plot.py`, which rerun the bench every 5 ps of d on the netlists
and headers of the sign-off runs and fail when the sweep does not bracket delay1_min.

In the CI run of commit fa5777c:

| Corner | delay1_min (ps) | delay2 (ps) | Liberty delay2 (ps) | `errors_slow` | `dip_mv` at d = 1 ns |
|---|---|---|---|---|---|
| typ_1p20V_25C | 9.6 | 68.0 | 71.8 | 0 | 9.4 |
| slow_1p08V_125C | 25.7 | 112.6 | 117.5 | 0 | 12.5 |
| fast_1p32V_m40C | 1.9 | 43.1 | 45.7 | 0 | 7.1 |

- delay1_min lies under delay2 by 41 to 87 ps, of the order of one NAND2 delay. A's fall must
  itself pass through x1 and x2 before it meets the fed-back nby at the NAND3, so the race is
  between delay2 and d plus that delay.
- With a slow environment the naive form holds as well as the library cells. At d = 1 ns, A's
  fall first kicks y up to 1.27 V at typ, and its lowest point after that is at most 12.5 mV
  under VDD over the three corners. Over their grids and both corners, CEL2_MAJ_X1 drops
  12.7 mV at most and CEL2_SS_X1 2.9 mV.
- `make delay2-crosscheck` (`char/delay2.tcl`) sums the kit's Liberty `cell_fall` of
  `sg13g2_nand2_1` from B at the measured slew of y and the load on nby (the `fall_capacitance`
  of pin C of `sg13g2_nand3_1` plus the extracted capacitors on nby, 2.10 fF) and fails when
  it differs from delay2 by more than 9 % at any corner. The swapped edge (`cell_rise`) is
  12.6 % away at typ, twice the measured delay 89.5 % and half of it 52.6 %, so all three fail.

## Views

| View | Committed in | Written by |
|---|---|---|
| LEF | `views/lef` | Magic's `lef write` on our layout, and `tech/site_lef.tcl` for the site |
| Liberty | `views/lib/birch_typ_1p20V_25C.lib`, `views/lib/birch_slow_1p08V_125C.lib` | `char/run.tcl` |
| Verilog | `views/verilog` | `char/verilog.tcl`, from the typical Liberty |
| Datasheets | `doc/datasheets` | `char/datasheet.tcl` and `char/picture.py` |

Every committed view is generated, and `signoff` compares it with the one just built (`[[rebuilt]]`).

## Characterisation

The characteriser in `char/` runs ngspice 45 on `build/extracted/CELL.spice`, the netlist that
`signoff extract` writes and `signoff` itself simulates, with the kit's `.spiceinit` and
`cornerMOSlv.lib`. One ngspice process with one thread runs a whole delay table in a control loop
with `alterparam` and `reset`, and the processes share the machine's cores. The two corners take
142 processes. With a fixed 5 ps step they took 1208 s on two cores and the characterisation
stage 1331 s (CI run of commit 1626435), over its 20-minute budget. With the step growing by
40 ps per pF and the longest runs first, the stage took 1098 s and 1227 s in the CI runs of
commits 5cf2464 and 295222e, still at the budget in the second, so the step now grows by 80 ps
per pF.

- Corners: `typ_1p20V_25C` (tt, 1.2 V, 25 C) and `slow_1p08V_125C` (ss, 1.08 V, 125 C).
- Tables are 7 x 7 over input slew (0.02 to 2.5 ns, 20 % to 80 %, a straight ramp) and load (1 to
  300 fF). Both grids are denser at the small end, where the tables bend. Delays run from 50 % to
  50 %.
- Internal energy of an arc is the energy from VDD over the edge, less leakage over its window and
  less C·VDD² of the load on a rising output. Input edges that leave the output where it is are
  given as internal power on the input pin.
- Leakage is a DC point for each state, with the node set choosing the state that a C-element
  holds, and counts the power of every source (the inputs' gate leakage too).
- Pin capacitance is the charge drawn from the input source over the swing, at slew 0.1 ns and
  1 fF, the mean over the cell's runs of that edge.
- CEL2_SS_X1 and CEL2_MAJ_X1 use a `statetable` with the internal node IQ, and every arc has a
  `when` on the other input. Their Verilog models are UDPs generated from that statetable.
- CEL3_SS_X1 and TH23_SS_X1 use a three-input `statetable` in the same way, and each arc's `when`
  names both other inputs. TH23_SS_X1 sets when two inputs are high, so each input has two rising
  arcs (the other two at 10 and at 01) and one falling arc (both others low), and its statetable
  holds Y wherever exactly one input is high. Liberty gives fourteen leakage states for
  CEL3_SS_X1 and eleven for TH23_SS_X1. Each of their DC points also sets the inverted node X
  opposite Y, because the slow corner settled one held state of CEL3_SS_X1 in the other
  solution when only Y was set.
- TIEHL has no inputs. Liberty gives HI the function 1 and LO the function 0 with no timing, and
  one leakage figure from a DC point. Its Verilog model assigns the two constants and has no
  specify block.
- DRAND2_DOM_X1 is configured for `signoff` with `precharge = "!EN"` and
  `legal = "!(A_T & A_F) & !(B_T & B_F)"`. Liberty gives Y_T = EN&A_T&B_T and Y_F = EN&(A_F|B_F)
  with rising arcs from the data inputs, rising (evaluate) and falling (precharge) arcs from EN,
  and six leakage states, three of them with EN high and the inputs back at null. Every run starts
  precharged with all inputs low. Its Verilog model has one sequential UDP for each output, low
  while EN is low and otherwise set by its function or held, so it evaluates once like the
  circuit. `tests/verilog.test` runs the committed model in Icarus, lowers the inputs to null with
  EN high and checks that both outputs hold.
- DRXOR2_DOM_X1 has the same configuration, with Y_T = EN&(A_T&B_F|A_F&B_T) and
  Y_F = EN&(A_T&B_T|A_F&B_F). Each output has a rising arc from every data input with the other
  operand's rail of that minterm as its `when`, and an evaluate and a precharge arc from EN for
  each minterm. Its Verilog model is written the same way, and `tests/verilog.test` runs the same
  kind of hold test on it, which a combinational model of the XOR fails at exactly the five hold
  checks.
- A falling domino edge follows an evaluation in the set phase of its run, so the measured edge
  starts 25 ns per pF of load later, time enough for the output to settle.
- Transients take steps of at most 5 ps, or 80 ps per pF of load where that is more, because the
  output edges into the larger loads are slower. Against 1 ps steps on one DRAND2_DOM_X1 table,
  5 ps moved slews by at most 1.1 % and delays by 0.1 % at a third of the run time. Against a
  fixed 5 ps on one table each of INV_X1, CEL2_SS_X1, TH23_SS_X1 and DRXOR2_DOM_X1, the step that
  grows with the load moved delays by at most 0.2 % (1.8 ps) and slews by 0.02 %, and cut the run
  time by about a quarter. Internal energies at 0.15 and 0.3 pF moved by up to 9 %, inside
  the factor of 1.35 that `signoff` allows them.
- The pool starts the longest runs first (the domino cells' tables and hidden edges) and the
  leakage points last, so that no long table is left for one core at the end.
- Verilog specify delays and the datasheet tables are read at the stated point, slew 0.1 ns and
  load 12 fF, of the typical Liberty. Where several conditions give one edge, the slower is taken.

TAP and FILL1 have no logic. `signoff` runs the benches `benches/tap_rails.sp` and
`benches/fill_rails.sp` on them in place of the logic and arcs checks, and the rows `tap_rails` and
`fill_rails` bound the DC current between the rails at 10 pA. In LEF, TAP is `CORE WELLTAP` and
FILL1 is `CORE SPACER`.

`char/crosscheck.tcl` runs INV_X1 through one cycle of A into 5 fF and compares the energy drawn
from VDD with C·VDD² plus the rise and fall internal energies of the typical Liberty, interpolated
at that load. CI fails when they differ by more than 10 %.

## Block

`block/muller4/muller4.v` is a four-stage Muller pipeline whose first stage is one bit of the
dual-rail ripple-carry adder. C1 = C(R_IN, !C2) drives EN of the three domino cells. The first
DRXOR2_DOM_X1 gives X = A XOR B and the second S = X XOR C, where C is the carry in. Two
TH23_SS_X1 give the raw carry K, one from the true rails of A, B and C and one from the false
rails. K returns to null with the operands, so DRAND2_DOM_X1 holds it as the carry out CO, with
its other input held at the dual-rail constant true by TIEHL. Three TH12_X1 give the validities of
S, K and CO, and CEL3_SS_X1 joins them. CJ = C(C1, join) is both A_IN and the input of stage 2,
so A_IN rises only when S, K and CO are all valid and falls only when all three are null. K is
joined because it is the only one that returns to null with the operands rather than with EN,
and only its own validity tells the sender that it has. Stages 2 to 4 are C-elements with an
INV_X1 on each acknowledge. The netlist is written by hand and has nineteen instances.

| Port | Direction | Meaning |
|---|---|---|
| R_IN | in | request from the left, raised with valid operands |
| A_OUT | in | acknowledge from the right |
| A_T, A_F, B_T, B_F | in | dual-rail operands, null between tokens |
| C_T, C_F | in | dual-rail carry in, null between tokens |
| A_IN | out | acknowledge to the left |
| R_OUT | out | request to the right |
| S_T, S_F | out | dual-rail sum, valid from A_IN's rise until R_IN falls, and null again before A_IN falls |
| CO_T, CO_F | out | dual-rail carry out, valid from A_IN's rise until R_IN falls (held while the operands return to null), and null again before A_IN falls |

The block has no reset. It is started by draining it (R_IN held low, A_OUT answering R_OUT until
A_IN and R_OUT stay low) and then passing one token whose results are discarded. The drain alone is
not enough, because a power-up state with C1 high and a rail of the first XOR2 high (X_T, say)
leaves every validity and CJ low, so the drain ends at once with EN high and X held wrong. The
discarded token always completes, because every validity rises once the operands arrive, and its
null phase precharges every domino cell. From the second token on, the outputs are right.

`make block` runs `block/flow.tcl` in OpenROAD with `DESIGN=muller4`, then `block/merge.py` in
KLayout, and leaves `muller4.odb`, `muller4.def`, the router's report `muller4.drc` and
`muller4.gds` in `build/block/muller4/`. The flow reads the kit's technology LEF and our LEFs
without Liberty, and takes every floorplan number from `tech/template.tcl`. It makes tracks on the
template's grid, puts a TAP at both ends of every row and at most every 80 sites, and draws Metal1
followpins on the rails with Metal4 stripes. It then places the cells, fills every gap with FILL1
and routes on Metal2 to Metal4. The flow fails when the router's report is missing, cannot be read
or lists a violation. `merge.py` fails when a placed cell has no GDS in `build/gds`.

The same flow places the naive C-element of the delay study from the kit's cells
(`block/naive_cel/`). Its `settings.tcl` names the top module NAIVE_CEL and the kit's library, so
the flow reads `sg13g2_stdcell.lef`, places rows of the kit's CoreSite, and makes each layer's
tracks from its own pitch and offset in the kit's technology LEF. The kit's cells tie their own
wells, so no tap is placed, and the gaps are filled with `sg13g2_fill_1` and `sg13g2_fill_2`. The
core is 10.56 um wide, too narrow for a VSS stripe at the template's pitch, so the block sets its
stripes 9.60 um apart. `merge.py` fills the cells from the kit's one library GDS and keeps only the
cells that the block uses. The port labels that KLayout writes from the DEF (A, B, Y on Metal2 and
VDD, VSS on Metal4, as text) are those that `signoff` matches.

In the CI run of commit 1626435 on two cores, `make block` gave these figures:

| Figure | Value |
|---|---|
| Die | 44.16 x 40.32 um |
| Core | 36.48 x 30.24 um, six rows of 76 sites |
| Utilisation | 37.5 % (413.68 um2 of the nineteen cells, taps and fillers left out) |
| TAP, FILL1 | 12, 261 |
| Wire length | 300 um on Metal2, 190 um on Metal3, none on Metal1 and Metal4 |
| Router violations | 0 |
| Flow time | 23 s of routing, under 0.1 s for the other steps; 30 s for the block stage |

The routed check of the same run passes on the merged GDS: the block uses all eleven row cells as
now drawn, the kit's KLayout DRC finds no violation, and LVS matches its 179 devices.

`tests/cases/muller4_tb.v` runs the netlist in Icarus with the committed Verilog models. The
C-element and domino models hold x from time zero, so the testbench deposits the power-up state
that the drain cannot clear (C1 high, X_T evaluated and kept, every other rail null, every other
C-element low). It drains the block, checks that A_IN and R_OUT stay low with EN and X_T still
high, and passes the discarded token, after which every domino rail must be null. It then sends
sixteen tokens, every operand triple twice, and checks S and CO against the full adder at each
rise of A_IN. The operands return to null 2 ns before R_IN falls, while EN is still high, and the
testbench then checks that K is null and that S and CO still hold. It does not read S or CO after
R_IN falls. Every wait is bounded by a count of 0.1 ns steps, and a handshake that does not
complete ends the run with a failure.
`tests/block.test` runs three patched copies of the netlist from `tests/faults/`:

| Patch | Change | The testbench must |
|---|---|---|
| muller4_swap | A_F and B_T exchanged at the AND2 that holds the carry out | fail the carry of 011, 101, 110 and 111 in both rounds, at A_IN and while held |
| muller4_carry_swap | C_T and C_F exchanged at the two TH23_SS_X1 | fail the carry of 010, 011, 100 and 101 in both rounds |
| muller4_xor_swap | A_T and B_F exchanged at the first XOR2, whose false rail then never rises | stop at the first checked token (0, 0, 0), because A_IN never rises |

## Faults

Each planted fault is a patch in `tests/faults/` that `signoff` applies to a copy of the project,
rebuilds with the entry's own `make` targets (only the patched cell) and runs against the check
that must fail.

| Fault | Patch | Must fail |
|---|---|---|
| keeper_widened | CEL2_SS_X1 with both keepers 0.90 um wide, so the stack cannot flip them | logic |
| keeper_margin | CEL2_SS_X1 with both keepers 0.36 um wide, so it still works with full-swing inputs but flips only from levels within about 80 mV of a rail | the cel2_flip_margin row |
| drand2_swap | DRAND2_DOM_X1 with A_T and B_F exchanged in the schematic and the layout's pins | logic |
| drxor2_swap | DRXOR2_DOM_X1 with A_T and B_F exchanged in the schematic and the layout's pins; the true rail keeps its function, the false rail never evaluates | logic |
| drand2_keeper_cut | DRAND2_DOM_X1 with the keeper NMOS's drain cut from DT in the layout only | the drand2_hold row |
| drxor2_keeper_cut | DRXOR2_DOM_X1 with the keeper NMOS's drain cut from DT in the layout only | the drxor2_hold row |
| cel3_keeper_margin | CEL3_SS_X1 with both keepers 0.30 um wide | the cel3_flip_margin row |
| th23_keeper_margin | TH23_SS_X1 with both keepers 0.30 um wide | the th23_flip_margin row |

## Layout

- `tech/template.tcl` holds every number of the template: the `birch12t` site (0.48 x 5.04 um),
  Metal1 and Metal2 tracks, rails, NWell and pSD edges, the active keep-out, the tap spacing and
  the guard ring. `tech/site_lef.tcl` writes the site LEF from it.
- `layout/netlist.tcl` reads W, L and ng from the xschem netlist, `layout/rows.tcl` places the
  N and P rows column by column, and `layout/draw.tcl` paints them in Magic with gate contacts,
  Metal1 wires, pins on access points, rails, NWell and the pSD mask hint.
  `layout/copy.tcl` runs a cell's script in Magic under another name into another folder, for the
  sizing loop's evaluations and the droop cross-check's keeper-cut copy.
- `cells/CELL/CELL.tcl` lists the rows, gate contacts, wires and pins of one cell. A wire can
  start in the middle of a diffusion strap (`n4`, `p4` for column 4), so it stays connected when
  the sizing loop narrows the device beside it.
- Our own tests are in `tests/` (`tclsh tests/run.tcl`). A case that fails is listed with its
  reason in `tests/misses.txt` and does not fail CI.

Some of the PDK's rules shaped the template and the procedures beyond what the plan expected:

- Rows above and below share the ties under each rail at any offset in sites. Tie cuts that
  overlap merge into one cut that the deck reads as a ContBar (CntB.a1, CntB.b2), so TAP puts one
  cut in the middle of every site.
- Magic grows pSD 0.03 um round a substrate tie, which left a 0.18 um gap between two TAP cells
  (pSD.b). The ties therefore run across the whole cell and merge with the next TAP.
- A keeper gate narrower than the diffusion beside it needs that diffusion stepped down 0.07 um
  from the poly (Gat.d), so a cut next to a narrower gate sits 0.14 um from it instead of 0.11.
- The stretch area rows read a cell's drawn bounding box, NWell overhang included (10.77 um2 for
  INV_X1), while the kit's figures are cell boundaries.

DRAND2_DOM_X1 needed more of the procedures:

- Its guard ring runs round all N devices of the pull-down, 0.34 um from their diffusion, and its
  lower side is the substrate tie under VSS that the row below shares. No poly may cross the ring,
  so the N and P gates of a column are drawn apart and every gate inside the ring has its contact
  just under the ring's top. The pins sit on track 5 over the ring.
- Only one contact level fits inside the ring, and two poly pads need 0.48 um (Gat.b), so the bare
  diffusions between the series devices are widened to that pitch. A row entry `|` breaks the
  diffusion for the ring's sides, `.` leaves a column empty, `-` draws no diffusion, and the
  `least` option widens a column.
- The ring's pSD would end 0.21 um under the template's pSD edge (pSD.b), so a mask hint fills
  that strip over the ring's top.
- Both precharge PMOS share one poly bar under the DF strap. A false rail with one foot would need
  its two parallel devices' source node joined across that strap, so each of A_F and B_F has its
  own foot (MNF_F1 and MNF_F2) on a diffusion shared with DF.
- DT and DF carry plain Metal1 labels, which are neither ports nor LEF pins, so that benches can
  probe them in the extracted netlist.

DRXOR2_DOM_X1 uses the same procedures with no new ones:

- Both pull-downs share one guard ring. Each rail's two branches sit on either side of its
  dynamic node, with VSS and a foot at each end (`VSS EN A_T B_F DT B_T A_F EN VSS` for the true
  rail), so every input drives one gate in each rail and DT and DF leave the ring in the middle of
  their rails.
- Every input gate left of DT or right of DF is trapped under the Metal1 that takes the node to its
  inverter on track 9. Those inputs cross under on poly bars at four levels between the ring and
  the P row (EN at 2.45 um, A_T at 2.87, B_F at 3.29 and B_T at 3.71), and A_F joins its gates on
  track 7 between the rails. The gates inside the ring are on a 0.48 um pitch, so every input
  stem and pin lies on a Metal2 access column.
- The precharge PMOS sits beside the keeper, sharing DT's diffusion, with its gate in the column of
  the ring's side. It is 0.50 um wide (0.64 in DRAND2_DOM_X1) so that its source contact stays
  clear of the track 9 wire that passes under it.

The design review of the plan, with the test or run that covers each finding, is kept in `doc/`
under the title Design review. The delay study of the naive C-element is in `doc/studies/`.
