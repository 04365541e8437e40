import os
import tempfile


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
