import sys

import klayout.db as db

# Magic writes rhigh without EXTBlock (111/0) and nSD (7/0); both follow the resistor's pSD
layout = db.Layout()
layout.read(sys.argv[1])
body = layout.layer(128, 0)
implant = layout.layer(14, 0)
for cell in layout.each_cell():
    if not cell.shapes(body).is_empty():
        region = db.Region(cell.shapes(implant))
        for mark in (layout.layer(111, 0), layout.layer(7, 0)):
            cell.shapes(mark).insert(region)
layout.write(sys.argv[1])
