# birch-keeper

birch-keeper is a library of C-elements, threshold cells and dual-rail domino cells for IHP SG13G2
at 1.2 V, for four-phase self-timed datapaths. Each cell starts as an xschem schematic with its
W, L and finger count on the device symbols. Tcl procedures read those sizes from the schematic
netlist and draw the cell in Magic with the PDK's tech file on our own 12-track site.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists every schematic, draws every cell and writes its GDS, `.mag` and LEF under `build/` |
| `make check` | runs our own tests, `make`, and `signoff run signoff/birch.toml`, timing each stage into `build/stages.txt` |
| `make views` | copies the rebuilt LEF files into `views/lef` |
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
| KLayout | 0.30.8 | the PDK's DRC deck, run by `signoff` |
| ngspice | 45 | |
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
