# Run as: klayout -zz -rd gds=LAYOUT -r layout/extblock.py
import sys

import pya

# Magic writes rppd without EXTBlock (111/0), which the kit's decks need
# to see a resistor, so each PolyRes (128/0) shape gets one over it.
if "gds" not in globals():
    sys.exit("extblock.py: -rd gds=... is missing")

layout = pya.Layout()
layout.read(gds)
polyres = layout.find_layer(128, 0)
extblock = layout.layer(111, 0)
count = 0
if polyres is not None:
    for cell in layout.each_cell():
        for shape in cell.shapes(polyres).each():
            cell.shapes(extblock).insert(shape.polygon)
            count += 1
layout.write(gds)
print(f"{gds}: EXTBlock over {count} PolyRes shapes")
