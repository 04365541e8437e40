"""A stand-in layout of the handshake block for block/extract.tcl's tests.

The RTL's cells from build/gds sit side by side in one row behind a tap, so that
their rails and wells join, with a label on met2 for each port of the RTL and VDD
and VSS on the rails, as the flow's GDS labels them. The cells are not wired to each
other, which the extraction's checks of devices and ports do not need.

    python3 block_bench_gds.py OUT.gds [--drop-device] [--drop-port NAME] [--extra-port NAME]
        [--extra-cell]
"""

import argparse
import pathlib
import re

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
TOP = "edra_handshake"


def rtl():
    """Ports and instance cells of the block's RTL."""
    text = (ROOT / "block" / "rtl" / f"{TOP}.v").read_text()
    header = re.search(rf"module\s+{TOP}\s*\(([^)]*)\);", text)
    ports = re.findall(r"(?:input|output)\s+(\w+)", header.group(1))
    cells = re.findall(r"^\s*(edra_\w+)\s+\w+\s*\(", text, re.M)
    return ports, cells


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("--drop-device", action="store_true",
                        help="the first inverter loses its nfet")
    parser.add_argument("--drop-port", help="a port left without its label")
    parser.add_argument("--extra-port", help="one more label, on a square of its own")
    parser.add_argument("--extra-cell", action="store_true",
                        help="one edra_inv_1 more than the RTL has")
    options = parser.parse_args()

    ports, cells = rtl()
    if options.extra_cell:
        cells.append("edra_inv_1")
    layout = db.Layout()
    for cell in sorted(set(cells) | {"edra_tap_1"}):
        layout.read(str(ROOT / "build" / "gds" / f"{cell}.gds"))
    top = layout.create_cell(TOP)

    outline = layout.layer(236, 0)
    met1, met1_pin, met1_label = layout.layer(68, 20), layout.layer(68, 16), layout.layer(68, 5)
    met2, met2_pin, met2_label = layout.layer(69, 20), layout.layer(69, 16), layout.layer(69, 5)

    if options.drop_device:
        inverter = layout.cell("edra_inv_1")
        damaged = layout.create_cell("edra_inv_1_damaged")
        damaged.copy_shapes(inverter)
        for instance in inverter.each_inst():
            if "nfet" not in layout.cell(instance.cell_index).name:
                damaged.insert(instance.cell_inst)
        cells[cells.index("edra_inv_1")] = "edra_inv_1_damaged"

    # one row, the tap first
    x = 0
    height = 0
    for cell in ["edra_tap_1"] + cells:
        target = layout.cell(cell)
        box = target.bbox_per_layer(outline)
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(x - box.left, 0)))
        x += box.width()
        height = box.height()

    # supply labels on the rails
    for name, y in (("VSS", 0), ("VDD", height)):
        pin = db.Box(0, y - 100, 400, y + 100)
        top.shapes(met1_pin).insert(pin)
        top.shapes(met1).insert(pin)
        top.shapes(met1_label).insert(db.Text(name, db.Trans(200, y)))

    # port labels above the row, each on a square of met2 of its own
    if options.extra_port:
        ports.append(options.extra_port)
    for index, port in enumerate(ports):
        if port == options.drop_port:
            continue
        left, bottom = index * 1000, height + 1000
        square = db.Box(left, bottom, left + 400, bottom + 400)
        top.shapes(met2).insert(square)
        top.shapes(met2_pin).insert(square)
        top.shapes(met2_label).insert(db.Text(port, db.Trans(left + 200, bottom + 200)))

    layout.write(options.out)


if __name__ == "__main__":
    main()
