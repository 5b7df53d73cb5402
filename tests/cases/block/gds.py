import pya

# Writes the stand-in GDS files of the merge tests in one start of KLayout.
# Each entry of plan is OUT=FULL=EMPTY, with cell names joined by commas: a
# cell of FULL holds one Metal1 box, a cell of EMPTY nothing.
for entry in plan.split():
    out, full, empty = entry.split("=")
    layout = pya.Layout()
    layout.dbu = 0.001
    metal1 = layout.layer(8, 0)
    for name in filter(None, full.split(",")):
        layout.create_cell(name).shapes(metal1).insert(pya.Box(0, 0, 480, 5040))
    for name in filter(None, empty.split(",")):
        layout.create_cell(name)
    layout.write(out)
