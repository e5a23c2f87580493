"""Add the EXTBlock layer that Magic leaves out of its GDS around rppd resistors.

Without it neither the kit's DRC deck nor Magic reading the GDS back sees the resistor.
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    marker = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    enclosure = int(round(ENCLOSURE_UM / layout.dbu))
    added = 0
    for cell in layout.each_cell():
        if cell.shapes(marker).is_empty():
            continue
        bars = db.Region(cell.shapes(poly)).interacting(db.Region(cell.shapes(marker)))
        # one block over all bars, so no notch between them breaks EXTB.b
        cell.shapes(block).insert(bars.bbox().enlarged(enclosure, enclosure))
        added += 1
    if not added:
        sys.exit(f"{path}: no rppd resistor found")
    layout.write(path)


if __name__ == "__main__":
    add_extblock(sys.argv[1])
