"""Abutted pairs of a cell library for the kit's KLayout deck, and the deck's markers."""

import argparse
import math
import os
import re
import sys

import klayout.db as db
import klayout.rdb as rdb

from library_files import Failure, read_gds, reader_message, write_table

BOUNDARY = (236, 0)
AREAID_SC = (81, 4)

# orientations of the abutment table as KLayout transformations
ORIENTATIONS = {"R0": db.Trans.R0, "MY": db.Trans.M90, "MX": db.Trans.M0, "R180": db.Trans.R180}

# Space left between neighbouring pairs, far beyond the reach of every rule of the deck
# that a standard cell can meet (m5.2 is 1.6 um, nwell.2a 1.27 um).
GAP = 10.0


# the library

def read_library(paths):
    library = db.Layout()
    dbu = None
    sources = {}
    for path in paths:
        layout = read_gds(path)
        if dbu is None:
            dbu = layout.dbu
            library.dbu = dbu
        elif abs(layout.dbu - dbu) > 1e-12:
            raise Failure(f"{path}: database unit {layout.dbu:g} um, the other GDS files have {dbu:g} um")
        for top in layout.top_cells():
            if top.name in sources:
                raise Failure(f"{path}: cell {top.name} is also in {sources[top.name]}")
            sources[top.name] = path
            library.create_cell(top.name).copy_tree(top)
    return library


# A cell stands in a row by its areaid_sc, the standard-cell area the kit draws to the
# LEF macro's size, else by its boundary. The kit's isowell level shifters draw a boundary
# one row high in a two-row areaid_sc.
def outline(library, cell):
    for layer, why in ((AREAID_SC, "areaid_sc"), (BOUNDARY, "boundary")):
        index = library.find_layer(*layer)
        if index is None:
            continue
        box = cell.bbox_per_layer(index)
        if not box.empty():
            return box, why
    raise Failure(f"cell {cell.name} has no outline (no boundary 236/0 and no areaid_sc 81/4)")


# pairs

def read_pairs(path):
    if not os.path.isfile(path):
        raise Failure(f"{path}: pair list not found")
    pairs = []
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 7 or fields[0] != "pair":
                raise Failure(f"{path}:{number}: not 'pair ID LEFT FLIP RIGHT ORIENT ROWS'")
            _, name, left, flip, right, orient, rows = fields
            if flip not in ("R0", "MY") or orient not in ORIENTATIONS or not re.fullmatch(r"-?\d+", rows):
                raise Failure(f"{path}:{number}: flips or rows garbled: {line.strip()}")
            pairs.append((name, left, flip, right, orient, int(rows)))
    if not pairs:
        raise Failure(f"{path}: pair list is empty")
    return pairs


# The displacement that puts a cell in ORIENT with its outline's right (side a) or left
# (side b) edge on x = 0 and its bottom on y = BOTTOM.
def placement(box, orient, side, bottom):
    rotation = ORIENTATIONS[orient]
    turned = box.transformed(rotation)
    x = -turned.right if side == "a" else -turned.left
    return db.Trans(db.Vector(x, bottom - turned.bottom)) * rotation


class Batch:
    """Slots on a square grid, each with its junction line at the slot's own x = 0."""

    def __init__(self, library, count, reach_left, reach_right, height):
        self.layout = db.Layout()
        self.layout.dbu = library.dbu
        self.library = library
        self.top = self.layout.create_cell("pairs")
        self.cells = {}
        gap = round(GAP / library.dbu)
        self.columns = max(1, math.ceil(math.sqrt(count)))
        self.pitch_x = reach_left + reach_right + gap
        self.pitch_y = height + gap
        self.reach_left = reach_left
        self.slots = 0

    def cell(self, name):
        if name not in self.cells:
            copy = self.layout.create_cell(name)
            copy.copy_tree(self.library.cell(name))
            self.cells[name] = copy
        return self.cells[name]

    def slot(self):
        column = self.slots % self.columns
        row = self.slots // self.columns
        self.slots += 1
        return column * self.pitch_x + self.reach_left, row * self.pitch_y

    def place(self, name, trans, x, y):
        self.top.insert(db.CellInstArray(self.cell(name).cell_index(), db.Trans(x, y) * trans))

    # The deck in deep mode reports a marker inside a cell once, with one of the cell's
    # placements as an example, so a marker of the second pair that uses a cell would be
    # lost. The batch is therefore written flat.
    def write(self, path):
        self.top.flatten(-1, True)
        try:
            self.layout.write(path)
        except RuntimeError as error:
            raise Failure(f"{path}: cannot write the GDS: {reader_message(error)}")


def build(options):
    library = read_library(options.gds)
    dbu = library.dbu
    row = round(options.row_height / dbu)
    pairs = read_pairs(options.pairs)

    outlines = {}
    for _, left, _, right, _, _ in pairs:
        for name in (left, right):
            if name in outlines:
                continue
            cell = library.cell(name)
            if cell is None:
                raise Failure(f"cell {name} of the pair list is in no GDS file given")
            outlines[name] = outline(library, cell)

    # every cell's transformation from the junction's frame, which has the junction line
    # at x = 0 and A's bottom at y = 0
    placed = []
    lone = {}
    low = high = 0
    for name, left, flip, right, orient, rows in pairs:
        a = placement(outlines[left][0], flip, "a", 0)
        b = placement(outlines[right][0], orient, "b", rows * row)
        placed.append((name, left, a, right, b))
        lone[("a", left, flip, 0)] = a
        lone[("b", right, orient, rows)] = b
        for cell, trans in ((left, a), (right, b)):
            box = library.cell(cell).bbox().transformed(trans)
            low = min(low, box.bottom)
            high = max(high, box.top)
    widths = [library.cell(name).bbox().width() for name in outlines]
    reach = max(widths) + round(1.0 / dbu)
    height = high - low

    lines = [f"pairs 1 dbu {dbu:.12g}"]
    for name, (box, why) in sorted(outlines.items()):
        lines.append(f"outline {name} {why} {box.left} {box.bottom} {box.right} {box.top}")

    batch = Batch(library, len(placed), reach, reach, height)
    for name, left, a, right, b in placed:
        x, y = batch.slot()
        y -= low
        batch.place(left, a, x, y)
        batch.place(right, b, x, y)
        lines.append(f"pair {name} {x} {y}")
    batch.write(options.output)

    alone = Batch(library, len(lone), reach, reach, height)
    for key, trans in sorted(lone.items()):
        side, cell, orient, rows = key
        x, y = alone.slot()
        y -= low
        alone.place(cell, trans, x, y)
        lines.append(f"lone {side} {cell} {orient} {rows} {x} {y}")
    alone.write(options.lone)

    write_table(options.placements, lines, ".pairs.")


# markers

# Every marker of the report as its bounding box in database units. The batch is flat,
# so a marker in any cell but the top means the report is not the batch's.
def markers(options):
    path = options.report
    if not os.path.isfile(path):
        raise Failure(f"{path}: the deck wrote no report")
    if os.path.getsize(path) == 0:
        raise Failure(f"{path}: the deck's report is empty")
    database = rdb.ReportDatabase("")
    try:
        database.load(path)
    except RuntimeError as error:
        raise Failure(f"{path}: the deck's report does not parse: {reader_message(error)}")
    categories = list(database.each_category())
    if not categories:
        raise Failure(f"{path}: the deck's report has no categories")
    dbu = options.dbu

    lines = [f"markers 1 dbu {dbu:.12g}"]
    for category in categories:
        if not re.fullmatch(r"\S+", category.name()):
            raise Failure(f"{path}: category '{category.name()}' is not one word")
        lines.append(f"category {category.name()}")
    for item in database.each_item():
        category = database.category_by_id(item.category_id())
        while category.parent() is not None:
            category = category.parent()
        cell = database.cell_by_id(item.cell_id())
        if cell is None or cell.name() != options.top:
            where = cell.name() if cell is not None else "no cell"
            raise Failure(f"{path}: a marker of {category.name()} lies in {where}, not in {options.top}")
        box = db.DBox()
        for value in item.each_value():
            for kind in ("box", "polygon", "edge_pair", "edge", "path"):
                if getattr(value, f"is_{kind}")():
                    shape = getattr(value, kind)()
                    box += shape if kind == "box" else shape.bbox()
                    break
        if box.empty():
            raise Failure(f"{path}: a marker of {category.name()} has no shape")
        corners = (box.left, box.bottom, box.right, box.top)
        lines.append(f"marker {category.name()} " + " ".join(str(round(value / dbu)) for value in corners))
    write_table(options.output, lines, ".pairs.")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    pairs = commands.add_parser("build", help="the pair batch and the lone cells as GDS")
    pairs.add_argument("--gds", nargs="+", required=True)
    pairs.add_argument("--pairs", required=True, help="lines 'pair ID LEFT FLIP RIGHT ORIENT ROWS'")
    pairs.add_argument("--row-height", type=float, required=True, help="um")
    pairs.add_argument("--output", required=True, help="GDS of the pairs")
    pairs.add_argument("--lone", required=True, help="GDS of the lone cells")
    pairs.add_argument("--placements", required=True, help="table of where each pair and cell went")
    report = commands.add_parser("markers", help="the deck's markers as a table")
    report.add_argument("--report", required=True)
    report.add_argument("--dbu", type=float, required=True)
    report.add_argument("--top", required=True, help="the batch's top cell")
    report.add_argument("--output", required=True)
    options = parser.parse_args()
    outputs = [options.output] + ([options.lone, options.placements] if options.command == "build" else [])
    for path in outputs:
        if os.path.exists(path):
            os.remove(path)
    try:
        build(options) if options.command == "build" else markers(options)
    except Failure as failure:
        print(f"pairs.py: {failure}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
