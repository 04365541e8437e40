import os
import tempfile

import klayout.db as db


class Failure(Exception):
    pass


# KLayout's reader errors run over several lines, of which the first says what is wrong.
def reader_message(error):
    return str(error).split("\n")[0].replace(" in Layout.read", "").strip()


def read_gds(path):
    if not os.path.isfile(path):
        raise Failure(f"{path}: GDS file not found")
    if os.path.getsize(path) == 0:
        raise Failure(f"{path}: GDS file is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"{path}: KLayout cannot read the GDS: {reader_message(error)}")
    if layout.cells() == 0:
        raise Failure(f"{path}: GDS file holds no cells")
    return layout


def write_table(path, lines, prefix):
    # A failed run must leave no table behind, so the file appears whole or not at all.
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=folder, prefix=prefix)
    with os.fdopen(handle, "w", encoding="utf-8") as out:
        for line in lines:
            out.write(line + "\n")
        out.write(f"end {len(lines)}\n")
    mask = os.umask(0)
    os.umask(mask)
    os.chmod(scratch, 0o666 & ~mask)
    os.replace(scratch, path)
