"""Move each cell's outline from Magic's prBoundary layer (235/4) to the frame's 236/0."""
import sys

import klayout.db as db

MAGIC_OUTLINE = (235, 4)
FRAME_OUTLINE = (236, 0)


def restamp(path):
    layout = db.Layout()
    layout.read(path)
    source = layout.find_layer(*MAGIC_OUTLINE)
    if source is None:
        raise SystemExit(f"outline: {path} has no {MAGIC_OUTLINE[0]}/{MAGIC_OUTLINE[1]} outline")
    target = layout.layer(*FRAME_OUTLINE)
    for top in layout.top_cells():
        shapes = top.shapes(source)
        if shapes.is_empty():
            raise SystemExit(f"outline: {path} cell {top.name} has no outline")
        top.shapes(target).insert(shapes)
        shapes.clear()
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: outline.py CELL.gds ...")
    for gds in sys.argv[1:]:
        restamp(gds)
