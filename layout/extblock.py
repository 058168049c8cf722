#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# extblock.py  Add EXTBlock over Magic's rppd cells
# ------------------------------------------------------------------------------
import sys

import klayout.db as db

GATPOLY  = (5, 0)
SALBLOCK = (28, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d asks 0.18 um past the poly heads, which still clears the guard ring.
MARGIN_UM = 0.18

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
extblock = layout.layer(*EXTBLOCK)
margin = round(MARGIN_UM / layout.dbu)

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = db.Region()
    for layer in (GATPOLY, SALBLOCK, POLYRES):
        body += db.Region(cell.shapes(layout.layer(*layer)))
    if body.is_empty():
        sys.exit(f"extblock: {cell.name} has no resistor body")
    cell.shapes(extblock).insert(body.bbox().enlarged(margin, margin))
    count += 1

layout.write(target)
print(f"extblock: {count} resistor cells marked")
