"""Add the EXTBlock layer (111/0) that Magic leaves out over its rppd resistors."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(*POLY)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)

# every resistor cell holds one resistor, so its poly and body grown by 0.18 um is the block
for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty():
        continue
    region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))
    for box in region.each_merged():
        cell.shapes(extblock).insert(box.bbox().enlarged(int(0.18 / layout.dbu)))

layout.write(sys.argv[2] if len(sys.argv) > 2 else sys.argv[1])
