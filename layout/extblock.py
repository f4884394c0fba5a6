#!/usr/bin/env python3
"""EXTBlock over the rppd resistors of a GDS written by Magic."""

import sys

import klayout.db as db

POLY = (5, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.18

# read
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(*POLY)
block = layout.layer(*EXTBLOCK)

# cover each resistor cell's poly, grown by the enclosure rule
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.shapes(poly))
    if region.is_empty():
        continue
    grow = int(round(ENCLOSURE / layout.dbu))
    cell.shapes(block).insert(region.bbox().enlarged(grow, grow))
    count += 1

layout.write(path)
print(f"extblock: {count} resistor cells marked in {path}")
