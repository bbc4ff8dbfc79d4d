"""Add EXTBlock to the rppd cells of a Magic GDS."""

import sys

import klayout.db as db

# Cover each resistor body and the poly it touches, 0.18 um beyond.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    resistor = db.Region(cell.shapes(body))
    if resistor.is_empty():
        continue
    resistor += db.Region(cell.shapes(poly)).interacting(resistor)
    cell.shapes(block).insert(resistor.merged().sized(round(0.18 / layout.dbu)))
    count += 1
if count == 0:
    sys.exit(f"rppd_extblock: {path} holds no resistor cell")
layout.write(path)
print(f"rppd_extblock: EXTBlock added to {count} resistor cells in {path}")
