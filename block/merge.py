import os
import sys
from pathlib import Path

import pya

USAGE = ("usage: klayout -zz -r block/merge.py -rd def=BLOCK.def -rd lef='TECH.lef CELL.lef ...'"
         " -rd map=KIT.map (-rd cells=GDS_FOLDER | -rd library=LIBRARY.gds) -rd out=BLOCK.gds")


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


def placed_cells(layout):
    top = layout.top_cell()
    return sorted({layout.cell(index).name for index in top.each_child_cell()
                   if layout.cell(index).is_ghost_cell()})


def check_filled(layout, names):
    empty = [name for name in names
             if layout.cell(name).is_ghost_cell() or layout.cell(name).bbox().empty()]
    if empty:
        fail("%s still empty after reading their GDS" % " ".join(empty))


def fill_cells(layout, folder):
    names = placed_cells(layout)
    missing = [name for name in names if not (folder / (name + ".gds")).is_file()]
    if missing:
        fail("no GDS in %s for %s" % (folder, " ".join(missing)))
    for name in names:
        layout.read(str(folder / (name + ".gds")))
    check_filled(layout, names)
    return names


# The whole library is read, and every cell that the block does not place is
# deleted again, so no library cell is left as a top cell of its own.
def fill_from_library(layout, path):
    names = placed_cells(layout)
    library = pya.Layout()
    try:
        library.read(str(path))
    except RuntimeError as error:
        fail("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    missing = [name for name in names if not library.has_cell(name)]
    if missing:
        fail("no cell in %s for %s" % (path, " ".join(missing)))
    top = layout.top_cell()
    layout.read(str(path))
    check_filled(layout, names)
    used = set(top.called_cells()) | {top.cell_index()}
    layout.delete_cells([cell.cell_index() for cell in layout.each_cell()
                         if cell.cell_index() not in used])
    return names


def main():
    for key in ("def", "lef", "map", "out"):
        if key not in globals():
            fail(USAGE)
    if ("cells" in globals()) == ("library" in globals()):
        fail(USAGE)
    paths = [globals()["def"], map] + lef.split()
    if "library" in globals():
        paths.append(library)
    for path in paths:
        if not os.path.isfile(path):
            fail("no file %s" % path)

    layout = read_def(globals()["def"], lef.split(), map)
    if len(layout.top_cells()) != 1:
        fail("%s gives %d top cells" % (globals()["def"], len(layout.top_cells())))
    if "library" in globals():
        names = fill_from_library(layout, Path(library))
    else:
        names = fill_cells(layout, Path(cells))
    if len(layout.top_cells()) != 1:
        fail("the merged layout has %d top cells" % len(layout.top_cells()))

    target = Path(out)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print("merge: %s with %d cells: %s" % (target, len(names), " ".join(names)))


main()
