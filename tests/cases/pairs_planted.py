"""Deliberate test bug for the pair tests: a copy of one cell's GDS with an li1 rectangle
drawn into it, or with a layer taken out.

    python3 pairs_planted.py SOURCE OUTPUT [--box X0 Y0 X1 Y1] [--strip LAYER/DATATYPE ...]

The li1 rectangle is in um in the cell's own coordinates. --strip removes a layer from the
copy, as the test of a cell without an outline does with its boundary and areaid_sc.
"""

import argparse

import klayout.db as db

LI1 = (67, 20)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("--box", nargs=4, type=float)
    parser.add_argument("--strip", nargs="+", default=[])
    options = parser.parse_args()
    layout = db.Layout()
    layout.read(options.source)
    cell = layout.top_cell()
    if options.box:
        cell.shapes(layout.layer(*LI1)).insert(db.DBox(*options.box))
    for spec in options.strip:
        layer, datatype = (int(value) for value in spec.split("/"))
        index = layout.find_layer(layer, datatype)
        if index is not None:
            layout.clear_layer(index)
    layout.write(options.output)


if __name__ == "__main__":
    main()
