import sys

import pya

# Writes NAME.gds with one Metal1 box, a stand-in for a drawn cell.
layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell(name)
cell.shapes(layout.layer(8, 0)).insert(pya.Box(0, 0, 480, 5040))
layout.write(out)
