"""Add the EXTBlock layer that Magic leaves out around rppd resistors"""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(*POLY)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
grow = int(round(GROW_UM / layout.dbu))

count = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(bodies)
    block = (bodies + heads).merged().sized(grow)
    cell.shapes(extblock).insert(block)
    count += 1

layout.write(path)
print(f"extblock: {count} resistor cells in {path}")
