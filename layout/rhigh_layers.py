"""Add nSD and EXTBlock to the rhigh cells of a Magic GDS."""

import sys

import klayout.db as db

# The kit's own rhigh PCell draws both layers on exactly the pSD box.
source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
psd = layout.layer(14, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        for marker in (layout.layer(7, 0), layout.layer(111, 0)):
            cell.shapes(marker).insert(cell.shapes(psd))
        count += 1
if count == 0:
    sys.exit(f"rhigh_layers: {source} holds no rhigh cell")
layout.write(target)
print(f"rhigh_layers: marked {count} rhigh cells in {target}")
