"""The audit's findings as a KLayout marker database, one category per check."""

import argparse
import os
import sys

import klayout.db as db
import klayout.rdb as rdb

HEADER = ["cell", "check", "item", "measured", "limit", "x0", "y0", "x1", "y1"]


class Failure(Exception):
    pass


def findings(path):
    if not os.path.isfile(path):
        raise Failure(f"{path}: findings file not found")
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise Failure(f"{path}: findings file is empty")
    if lines[0].split("\t") != HEADER:
        raise Failure(f"{path}:1: header is not '{' '.join(HEADER)}' separated by tabs")
    result = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != len(HEADER):
            raise Failure(f"{path}:{number}: {len(fields)} fields, a finding has {len(HEADER)}")
        cell, check, item, measured, limit = fields[:5]
        try:
            x0, y0, x1, y1 = (float(value) for value in fields[5:])
        except ValueError:
            raise Failure(f"{path}:{number}: place '{' '.join(fields[5:])}' is not four numbers of um")
        if not cell or not check or not item or x0 > x1 or y0 > y1:
            raise Failure(f"{path}:{number}: a finding needs a cell, a check, an item and a place with x0 <= x1 and y0 <= y1")
        result.append((number, cell, check, item, measured, limit, db.DBox(x0, y0, x1, y1)))
    return result


def run(options):
    rows = findings(options.findings)
    database = rdb.ReportDatabase("audit")
    database.generator = "audit/klayout/markers.py"
    database.top_cell_name = options.top
    database.original_file = options.gds
    categories = {}
    for check in options.checks:
        categories[check] = database.create_category(check)
    cells = {}
    for number, cell, check, item, measured, limit, place in rows:
        if check not in categories:
            raise Failure(f"{options.findings}:{number}: check '{check}' is not one of {' '.join(options.checks)}")
        if cell not in cells:
            cells[cell] = database.create_cell(cell)
        marker = database.create_item(cells[cell].rdb_id(), categories[check].rdb_id())
        marker.add_value(place)
        marker.add_value(f"{item}: {measured} ({limit})")
    try:
        database.save(options.output)
    except RuntimeError as error:
        raise Failure(f"{options.output}: cannot write the marker database: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--findings", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--top", required=True, help="top cell the markers are shown over")
    parser.add_argument("--gds", required=True, help="GDS file the markers are shown over")
    parser.add_argument("--checks", nargs="+", required=True)
    options = parser.parse_args()
    if os.path.exists(options.output):
        os.remove(options.output)
    try:
        run(options)
    except Failure as failure:
        print(f"markers.py: {failure}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
