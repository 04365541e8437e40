# Deliberate test bug: draws an li1 rectangle 0.05 um from the right edge of the built
# edra_inv_1 GDS, inside the cell's li1 keep-out of half li.3. The audit's abutment check
# must name the junctions it spoils, edra_inv_1 against itself placed MY among them.

import sys

import klayout.db as db

path = "build/gds/edra_inv_1.gds"
layout = db.Layout()
layout.read(path)
cell = layout.cell("edra_inv_1")
if cell is None:
    sys.exit(f"{path} has no edra_inv_1")
boundary = db.Region(cell.begin_shapes_rec(layout.layer(236, 0))).bbox()
if boundary.empty():
    sys.exit(f"{path}: edra_inv_1 has no boundary")

# 0.17 um wide, clear of the output's li1 at 0.855 to 1.025 um
right = boundary.right - round(0.05 / layout.dbu)
left = right - round(0.17 / layout.dbu)
cell.shapes(layout.layer(67, 20)).insert(
    db.Box(left, round(1.30 / layout.dbu), right, round(1.65 / layout.dbu)))
layout.write(path)
