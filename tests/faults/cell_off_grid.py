# Deliberate test bug: moves everything in the built edra_inv_1 GDS 5 nm to the right,
# so the cell's outline starts at x = 0.005 um, off the site grid, while its LEF still
# says 0. The audit's grid check must name edra_inv_1.

import sys

import klayout.db as db

path = "build/gds/edra_inv_1.gds"
layout = db.Layout()
layout.read(path)
cell = layout.cell("edra_inv_1")
if cell is None:
    sys.exit(f"{path} has no edra_inv_1")
cell.transform(db.Trans(round(0.005 / layout.dbu), 0))
layout.write(path)
