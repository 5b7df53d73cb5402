# birch-keeper

birch-keeper is a library of C-elements, threshold cells and dual-rail domino cells for IHP SG13G2
at 1.2 V, for four-phase self-timed datapaths. Each cell starts as an xschem schematic with its
W, L and finger count on the device symbols. Tcl procedures read those sizes from the schematic
netlist and draw the cell in Magic with the PDK's tech file on our own 12-track site.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists every schematic, draws every cell, extracts it with `signoff extract`, characterises it and writes LEF, Liberty, Verilog and datasheets under `build/` |
| `make check` | runs our own tests, `make`, the energy cross-check and `signoff run signoff/birch.toml`, timing each stage into `build/stages.txt` |
| `make views` | copies the rebuilt LEF, Liberty, Verilog and datasheets over the committed ones in `views/` and `doc/datasheets` |
| `bash .ci/run` | what CI runs: installs the Debian packages, runs `make check`, prints `signoff/pending` and the stage times |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (1.6c was used). We
configure it in `signoff/birch.toml`, which includes the locked limits of the specification in
`signoff/birch.limits.toml`. The last line that `signoff run` prints is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, with its reason. That list also names every part of the plan that is not built
yet, and no release is cut while it holds a row.

## Tools

| Tool | Version used | Note |
|---|---|---|
| xschem | 3.4.7 | the plan names xschem 3.4, and the machine serves 3.4.7 |
| Magic | 8.3.629 | |
| Netgen | 1.5.321 | run by `signoff` |
| KLayout | 0.30.8 | the PDK's DRC deck, run by `signoff`, and the datasheets' layout pictures |
| ngspice | 45 | the characteriser, one thread a run |
| Tcl | 8.6.16 with tcltest 2.5 | |
| IHP SG13G2 PDK | 0.3.0, in `$PDK_ROOT/ihp-sg13g2` | |
| signoff | 1.6c | |

The PDK's `.spiceinit` and `xschemrc` read `$PDK`, which is `sky130A` on this machine, so the
Makefile sets `PDK=ihp-sg13g2`. xschem needs `$HOME/.xschem`, which the Makefile creates.

## Cells

| Cell | Function | Sites | Area (um2) |
|---|---|---|---|
| INV_X1 | Y = !A | 3 | 7.26 |
| TAP | NWell and substrate ties | 2 | 4.84 |
| CEL2_SS_X1 | C-element, semi-static, weak-inverter keeper | 6 | 14.52 |

The areas are the `area_um2` figures of `signoff run signoff/birch.toml` on the cells as now
drawn. Every cell is tapless except TAP, which a row needs at both ends and at most every 80
sites.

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
18 processes, which ran in 175 s on two cores in the CI run of commit 5ef4b56 (the whole CI run
took 3 min 31 s).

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
- CEL2_SS_X1 uses a `statetable` with the internal node IQ, and every arc has a `when` on the other
  input. Its Verilog model is a UDP generated from that statetable.
- Verilog specify delays and the datasheet tables are read at the stated point, slew 0.1 ns and
  load 12 fF, of the typical Liberty. Where several conditions give one edge, the slower is taken.

TAP has no logic. `signoff` runs the bench `benches/tap_rails.sp` on it instead of the logic and
arcs checks, and its row `tap_rails` bounds the DC current between the rails at 10 pA.

`char/crosscheck.tcl` runs INV_X1 through one cycle of A into 5 fF and compares the energy drawn
from VDD with C·VDD² plus the rise and fall internal energies of the typical Liberty, interpolated
at that load. CI fails when they differ by more than 10 %.

## Layout

- `tech/template.tcl` holds every number of the template: the `birch12t` site (0.48 x 5.04 um),
  Metal1 and Metal2 tracks, rails, NWell and pSD edges, the active keep-out, the tap spacing and
  the guard ring. `tech/site_lef.tcl` writes the site LEF from it.
- `layout/netlist.tcl` reads W, L and ng from the xschem netlist, `layout/rows.tcl` places the
  N and P rows column by column, and `layout/draw.tcl` paints them in Magic with gate contacts,
  Metal1 wires, pins on access points, rails, NWell and the pSD mask hint.
- `cells/CELL/CELL.tcl` lists the rows, gate contacts, wires and pins of one cell.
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

The design review of the plan, with the test or run that covers each finding, is kept in `doc/`
under the title Design review, beside Benches not built yet, which holds the measurement rules of
planned benches.
