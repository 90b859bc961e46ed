#!/usr/bin/env python3
"""EXTBlock over rppd bodies"""
import sys

import klayout.db as db

GATE_POLY = (5, 0)
POLY_RES = (128, 0)
EXTBLOCK = (111, 0)
# pSD overlap of the kit's rppd cell (Rppd_b)
OVERLAP_UM = 0.18

# Magic writes its rppd cells without the EXTBlock that marks a poly resistor, so one is
# drawn over each resistor's poly, heads included, as the kit's own cell does.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
gate_poly = layout.layer(*GATE_POLY)
poly_res = layout.layer(*POLY_RES)
extblock = layout.layer(*EXTBLOCK)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    poly = db.Region(cell.shapes(gate_poly)) + db.Region(cell.shapes(poly_res))
    if poly.is_empty():
        continue
    cell.shapes(extblock).insert(poly.bbox().enlarged(round(OVERLAP_UM / layout.dbu)))
    count += 1
layout.write(path)
print(f"extblock: {count} rppd cells marked in {path}")
