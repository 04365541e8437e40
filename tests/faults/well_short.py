# Deliberate test bug: cuts the psdm of the built edra_c2_1 GDS back by 0.1 um from the
# cell's right edge, so it stops short of the psdm of the cell abutted on that side. The
# audit's wells check must name edra_c2_1.

import sys

import klayout.db as db

path = "build/gds/edra_c2_1.gds"
layout = db.Layout()
layout.read(path)
cell = layout.cell("edra_c2_1")
if cell is None:
    sys.exit(f"{path} has no edra_c2_1")
boundary = db.Region(cell.begin_shapes_rec(layout.layer(236, 0))).bbox()
psdm = layout.layer(94, 20)
cell.flatten(True)
shapes = db.Region(cell.shapes(psdm))
cut = db.Box(boundary.right - round(0.1 / layout.dbu), boundary.bottom - 1000,
             boundary.right + 1000, boundary.top + 1000)
cell.shapes(psdm).clear()
cell.shapes(psdm).insert(shapes - db.Region(cut))
layout.write(path)
