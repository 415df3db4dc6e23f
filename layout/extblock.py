"""Adds EXTBlock (111/0) over each rppd that Magic wrote, which Magic leaves out."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        # Same extent as the kit's rppd cell, which covers the heads and body with pSD and EXTBlock alike
        cell.shapes(extblock).insert(db.Region(cell.begin_shapes_rec(psd)).bbox())
layout.write(path)
