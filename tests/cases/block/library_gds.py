import pya

# Writes a library GDS, a stand-in for the kit's, with one Metal1 box in each
# cell of full and nothing in each cell of empty.
layout = pya.Layout()
layout.dbu = 0.001
metal1 = layout.layer(8, 0)
for name in full.split():
    layout.create_cell(name).shapes(metal1).insert(pya.Box(0, 0, 480, 5040))
for name in globals().get("empty", "").split():
    layout.create_cell(name)
layout.write(out)
