import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0): cover each body and its heads, 0.18 um past the poly.
layout = db.Layout()
layout.read(sys.argv[1])
poly, body, extblock = layout.layer(5, 0), layout.layer(128, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        resistor = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        cell.shapes(extblock).insert(resistor.merged().sized(180))
layout.write(sys.argv[2])
