import pya

# Prints the top cells of a GDS and then all its cells, one a line.
layout = pya.Layout()
layout.read(gds)
for cell in layout.top_cells():
    print("top " + cell.name)
for cell in layout.each_cell():
    print("cell " + cell.name)
