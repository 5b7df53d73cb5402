import os
import sys
from pathlib import Path

import pya

USAGE = ("usage: klayout -zz -r block/merge.py -rd def=BLOCK.def -rd lef='TECH.lef CELL.lef ...'"
         " -rd map=KIT.map -rd cells=GDS_FOLDER -rd out=BLOCK.gds")


def fail(message):
    print("merge: " + message, file=sys.stderr)
    sys.exit(1)


def read_def(def_path, lef_paths, map_path):
    options = pya.LoadLayoutOptions()
    config = options.lefdef_config
    # The reader takes relative paths from the DEF's folder.
    config.map_file = os.path.abspath(map_path)
    config.lef_files = [os.path.abspath(path) for path in lef_paths]
    config.read_lef_with_def = False

    # The macros stay empty here and are filled from the cells' own GDS.
    config.macro_resolution_mode = 2
    layout = pya.Layout()
    layout.read(def_path, options)
    return layout


def fill_cells(layout, folder):
    top = layout.top_cell()
    names = sorted({layout.cell(index).name for index in top.each_child_cell()
                    if layout.cell(index).is_ghost_cell()})
    missing = [name for name in names if not (folder / (name + ".gds")).is_file()]
    if missing:
        fail("no GDS in %s for %s" % (folder, " ".join(missing)))
    for name in names:
        layout.read(str(folder / (name + ".gds")))
    still = [name for name in names if layout.cell(name).is_ghost_cell()]
    if still:
        fail("%s still empty after reading their GDS" % " ".join(still))
    return names


def main():
    for key in ("def", "lef", "map", "cells", "out"):
        if key not in globals():
            fail(USAGE)
    for path in [globals()["def"], map] + lef.split():
        if not os.path.isfile(path):
            fail("no file %s" % path)

    layout = read_def(globals()["def"], lef.split(), map)
    if len(layout.top_cells()) != 1:
        fail("%s gives %d top cells" % (globals()["def"], len(layout.top_cells())))
    names = fill_cells(layout, Path(cells))

    target = Path(out)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print("merge: %s with %d cells: %s" % (target, len(names), " ".join(names)))


main()
