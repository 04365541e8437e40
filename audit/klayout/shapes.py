"""Geometry tables of a cell library, read with KLayout's own GDS, LEF and DEF readers."""

import argparse
import os
import re
import sys

import klayout.db as db

from library_files import Failure, read_gds, reader_message, write_table

OUTLINE = "OUTLINE"
PIN_SUFFIX = ".PIN"
OBS_SUFFIX = ".OBS"
INSTANCE_PROPERTY = "instance"
PIN_PROPERTY = "pin"

# KLayout transformation codes to DEF orientations
ORIENTATIONS = {
    db.Trans.R0.rot: "N", db.Trans.R90.rot: "W", db.Trans.R180.rot: "S", db.Trans.R270.rot: "E",
    db.Trans.M0.rot: "FS", db.Trans.M45.rot: "FW", db.Trans.M90.rot: "FN", db.Trans.M135.rot: "FE",
}


# Tcl words

SAFE = re.compile(r"[A-Za-z0-9_.,:/+\-=<>!@%^&*~?|()']+")


def word(text):
    text = str(text)
    if text == "":
        return "{}"
    if SAFE.fullmatch(text):
        return text
    escaped = []
    for char in text:
        if SAFE.fullmatch(char) or ord(char) > 127:
            escaped.append(char)
        elif char == "\n":
            escaped.append("\\n")
        elif char == "\t":
            escaped.append("\\t")
        elif ord(char) < 32 or ord(char) == 127:
            escaped.append(f"\\u{ord(char):04x}")
        else:
            escaped.append("\\" + char)
    return "".join(escaped)


class Table:
    def __init__(self):
        self.lines = []

    def add(self, *fields):
        self.lines.append(" ".join(fields))

    def write(self, path):
        write_table(path, self.lines, ".shapes.")


# A merged region as disjoint horizontal strips, a flat coordinate list. The strip of
# a slanted edge is a trapezoid and is written as its bounding box, which may overlap
# its neighbour; the oblique record tells the checks not to judge such a layer.
def rects(region):
    values = []
    strips = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        box = polygon.bbox()
        strips.append((box.bottom, box.left, box.right, box.top))
    for bottom, left, right, top in sorted(strips):
        values.extend((left, bottom, right, top))
    return "{" + " ".join(str(value) for value in values) + "}"


# command line

def layer_spec(text, what):
    match = re.fullmatch(r"(\d+)/(\d+)", text)
    if not match:
        raise Failure(f"{what}: '{text}' is not a layer/datatype pair like 67/20")
    return int(match.group(1)), int(match.group(2))


def description(options):
    layers = {}
    for item in options.layers:
        name, _, spec = item.partition("=")
        if not name or not spec:
            raise Failure(f"--layers: '{item}' is not NAME=LAYER/DATATYPE")
        layers[name] = layer_spec(spec, f"--layers {name}")
    labels = {}
    for item in options.labels:
        spec, _, name = item.partition("=")
        if name not in layers:
            raise Failure(f"--labels: '{item}' names no layer of --layers")
        labels[layer_spec(spec, "--labels")] = name
    connect = []
    for item in options.connect:
        pair = item.split(":")
        if len(pair) != 2 or not all(name in layers for name in pair):
            raise Failure(f"--connect: '{item}' is not LAYER:LAYER of two layers of --layers")
        connect.append(tuple(pair))
    conductors = {name for pair in connect for name in pair} | set(labels.values())
    resistors = {}
    for item in options.resistors:
        pair = item.split(":")
        if len(pair) != 2 or not all(name in layers for name in pair):
            raise Failure(f"--resistors: '{item}' is not CONDUCTOR:MARKER of two layers of --layers")
        conductor, marker = pair
        if conductor not in conductors:
            raise Failure(f"--resistors: '{item}' cuts {conductor}, which carries no net")
        if marker in conductors:
            raise Failure(f"--resistors: '{item}' takes {marker} as a marker, which carries nets")
        resistors.setdefault(conductor, []).append(marker)
    return layers, labels, connect, resistors


# readers

def lefdef_options(dbu):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.dbu = dbu
    config.read_lef_with_def = False
    config.paths_relative_to_cwd = True
    config.macro_resolution_mode = 1
    config.produce_cell_outlines = True
    config.cell_outline_layer = OUTLINE
    config.produce_lef_labels = False
    for flag in ("produce_routing", "produce_special_routing", "produce_via_geometry",
                 "produce_pins", "produce_labels", "produce_blockages", "produce_fills",
                 "produce_regions", "produce_placement_blockages"):
        setattr(config, flag, False)
    return options


def read_lef(path, dbu):
    if not os.path.isfile(path):
        raise Failure(f"{path}: LEF file not found")
    if os.path.getsize(path) == 0:
        raise Failure(f"{path}: LEF file is empty")
    options = lefdef_options(dbu)
    config = options.lefdef_config
    config.produce_lef_pins = True
    config.lef_pins_suffix = PIN_SUFFIX
    config.pin_property_name = PIN_PROPERTY
    config.produce_obstructions = True
    config.obstructions_suffix = OBS_SUFFIX
    layout = db.Layout()
    try:
        layout.read(path, options)
    except RuntimeError as error:
        raise Failure(f"{path}: KLayout cannot read the LEF: {reader_message(error)}")
    # KLayout's LEF reader passes over statements it does not know, so text that is
    # not LEF at all reads without an error and gives no macro.
    if layout.cells() == 0:
        raise Failure(f"{path}: LEF file holds no MACRO")
    return layout


# KLayout's DEF reader takes a file that stops after END COMPONENTS, drops UNPLACED
# components and components without a placement, and never compares the COMPONENTS
# count, so a placed DEF is read for those three here before KLayout reads it.

def def_words(path):
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            for word in re.findall(r'"[^"]*"|[^\s"]+', line):
                if word.startswith("#"):
                    break
                if len(word) > 1 and word.endswith(";") and not word.endswith("\\;"):
                    yield word[:-1], number
                    word = ";"
                yield word, number


def check_def(path):
    words = def_words(path)
    design = False
    declared = None
    components = []
    previous = ""
    for word, number in words:
        if word == "DESIGN" and previous == "END":
            break
        if word == "DESIGN":
            design = True
        elif word == "COMPONENTS" and previous != "END" and declared is None:
            count = next(words, ("", number))[0]
            if not count.isdigit() or next(words, ("", number))[0] != ";":
                raise Failure(f"{path}:{number}: COMPONENTS gives no count")
            declared = int(count)
            components = section_components(path, words)
        previous = word
    else:
        if not design:
            raise Failure(f"{path}: DEF file has no DESIGN")
        raise Failure(f"{path}: DEF file ends before END DESIGN, so it may be cut short")

    for name, master, number, kinds in components:
        if "UNPLACED" in kinds:
            raise Failure(f"{path}:{number}: component {name} of {master} is UNPLACED")
        if not {"PLACED", "FIXED", "COVER"} & set(kinds):
            raise Failure(f"{path}:{number}: component {name} of {master} has no placement")
    if declared is not None and declared != len(components):
        raise Failure(f"{path}: the COMPONENTS statement counts {declared} and the section holds "
                      f"{len(components)} components")
    return len(components)


# the components up to END COMPONENTS as (name, master, line, placement keywords)
def section_components(path, words):
    components = []
    for word, number in words:
        if word == "END":
            after = next(words, ("", number))[0]
            if after == "COMPONENTS":
                return components
            raise Failure(f"{path}:{number}: 'END {after}' in COMPONENTS, where END COMPONENTS "
                          f"belongs")
        if word != "-":
            raise Failure(f"{path}:{number}: '{word}' in COMPONENTS, where a component or END "
                          f"COMPONENTS belongs")
        statement = []
        for word, _ in words:
            if word == ";":
                break
            statement.append(word)
        else:
            break
        if len(statement) < 2:
            raise Failure(f"{path}:{number}: a component without its name and master")
        kinds = [statement[at + 1] for at, word in enumerate(statement[:-1]) if word == "+"]
        components.append((statement[0], statement[1], number, kinds))
    raise Failure(f"{path}: DEF file ends before END DESIGN, so it may be cut short")


def read_def(path, dbu, lefs, macros):
    if not os.path.isfile(path):
        raise Failure(f"{path}: DEF file not found")
    if os.path.getsize(path) == 0:
        raise Failure(f"{path}: DEF file is empty")
    components = check_def(path)
    options = lefdef_options(dbu)
    options.lefdef_config.instance_property_name = INSTANCE_PROPERTY
    options.lefdef_config.lef_files = [os.path.abspath(lef) for lef in lefs]
    # The reader warns of every DEF layer it is not asked to produce; we check what we use.
    options.warn_level = 0
    layout = db.Layout()
    try:
        layout.read(path, options)
    except RuntimeError as error:
        raise Failure(f"{path}: KLayout cannot read the DEF: {reader_message(error)}")
    tops = [cell for cell in layout.top_cells() if cell.name]
    if len(tops) != 1:
        raise Failure(f"{path}: DEF file has no DESIGN")
    design = tops[0]
    outline = layout.find_layer(db.LayerInfo(OUTLINE))
    die = [] if outline is None else list(design.shapes(outline).each())
    if len(die) != 1:
        raise Failure(f"{path}: DEF file has no DIEAREA")
    if not die[0].polygon.is_box():
        raise Failure(f"{path}: DIEAREA is not a rectangle, which the tables do not hold")
    instances = []
    for instance in design.each_inst():
        name = instance.property(INSTANCE_PROPERTY)
        if name is None:
            continue
        master = instance.cell.name
        if master not in macros:
            raise Failure(f"{path}: component {name} places {master}, which no cell LEF has")
        # DEF places the lower left corner of the oriented outline, so the point is
        # taken back from the outline as KLayout placed it.
        placed = instance.cell.bbox_per_layer(outline).transformed(instance.trans)
        if instance.is_regular_array() or instance.is_complex() or placed.empty():
            raise Failure(f"{path}: component {name} is not a plain placement of {master}")
        instances.append((name, master, placed.left, placed.bottom,
                          ORIENTATIONS[instance.trans.rot]))
    if len(instances) != components:
        raise Failure(f"{path}: KLayout placed {len(instances)} of the {components} components")
    return design.name, die[0].bbox(), sorted(instances)


# GDS cells

class Cells:
    def __init__(self, layers, labels, connect, resistors, grid):
        self.layers = layers
        self.labels = labels
        self.connect = connect
        self.resistors = resistors
        self.grid = grid
        self.conductors = sorted({name for pair in connect for name in pair} | set(labels.values()))

    def layer_records(self, table, name, layout, cell):
        for layer, spec in self.layers.items():
            index = layout.find_layer(*spec)
            if index is None:
                continue
            shapes = db.Region(cell.begin_shapes_rec(index))
            if shapes.is_empty():
                continue
            shapes.merged_semantics = False
            offgrid = shapes.grid_check(self.grid, self.grid)
            merged = shapes.merged()
            table.add("layer", word(name), word(layer), rects(merged))
            if not offgrid.is_empty():
                points = sorted({(pair.first.p1.x, pair.first.p1.y) for pair in offgrid.each()})
                table.add("offgrid", word(name), word(layer), str(len(points)),
                          str(points[0][0]), str(points[0][1]))
            oblique = merged.non_rectilinear()
            if not oblique.is_empty():
                box = oblique.bbox()
                table.add("oblique", word(name), word(layer), str(oblique.count()),
                          str(box.left), str(box.bottom), str(box.right), str(box.top))

    # Labels are the cell's own; a label inside an instanced cell names that cell's net.
    def label_records(self, table, name, layout, cell):
        found = []
        for spec, layer in self.labels.items():
            index = layout.find_layer(*spec)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                found.append((layer, text.string, text.x, text.y))
        for layer, text, x, y in sorted(found):
            table.add("label", word(name), word(layer), word(text), str(x), str(y))

    def net_records(self, table, name, layout, cell):
        extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        regions = {}
        for layer in self.conductors:
            markers = []
            for marker in self.resistors.get(layer, []):
                index = layout.find_layer(*self.layers[marker])
                if index is not None and not cell.bbox_per_layer(index).empty():
                    markers.append(index)
            if not markers:
                regions[layer] = extraction.make_layer(layout.layer(*self.layers[layer]), layer)
                extraction.connect(regions[layer])
                continue

            # A resistor body under its marker joins no net, which splits the
            # conductor into the resistor's two ends.
            conductor = extraction.make_layer(layout.layer(*self.layers[layer]))
            for index in markers:
                conductor -= extraction.make_layer(index)
            extraction.register(conductor, layer)
            regions[layer] = conductor
            extraction.connect(regions[layer])
        for first, second in self.connect:
            extraction.connect(regions[first], regions[second])
        for spec, layer in self.labels.items():
            text = extraction.make_text_layer(layout.layer(*spec), f"text_{spec[0]}_{spec[1]}")
            extraction.connect(regions[layer], text)
        extraction.extract_netlist()
        circuit = extraction.netlist().circuit_by_name(cell.name)
        # KLayout makes no circuit of a cell without shapes on the conducting layers.
        if circuit is None:
            return
        nets = {}
        for net in circuit.each_net():
            if not net.name:
                continue
            for layer, region in regions.items():
                shapes = extraction.shapes_of_net(net, region, True)
                if not shapes.is_empty():
                    nets.setdefault(net.name, {}).setdefault(layer, db.Region())
                    nets[net.name][layer] += shapes
        for net in sorted(nets):
            for layer in sorted(nets[net]):
                table.add("net", word(name), word(net), word(layer), rects(nets[net][layer].merged()))


# LEF macros

def pin_records(table, name, layout, cell):
    pins = {}
    obstructions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index).name
        shapes = cell.shapes(index)
        if info.endswith(PIN_SUFFIX):
            layer = info[:-len(PIN_SUFFIX)]
            for shape in shapes.each():
                pin = shape.property(PIN_PROPERTY)
                if pin is None:
                    raise Failure(f"macro {name}: a pin shape on {layer} carries no pin name")
                pins.setdefault((str(pin), layer), db.Region()).insert(shape.polygon)
        elif info.endswith(OBS_SUFFIX):
            layer = info[:-len(OBS_SUFFIX)]
            region = db.Region(shapes)
            if not region.is_empty():
                obstructions[layer] = region
    for (pin, layer), region in sorted(pins.items()):
        table.add("pin", word(name), word(pin), word(layer), rects(region.merged()))
    for layer, region in sorted(obstructions.items()):
        table.add("obs", word(name), word(layer), rects(region.merged()))


def outline_record(table, name, layout, cell):
    index = layout.find_layer(db.LayerInfo(OUTLINE))
    box = cell.bbox_per_layer(index) if index is not None else db.Box()
    if box.empty():
        raise Failure(f"macro {name}: KLayout's LEF reader gave no outline")
    table.add("lefoutline", word(name), str(box.left), str(box.bottom), str(box.right), str(box.top))


# the run

def run(options):
    layers, labels, connect, resistors = description(options)
    for path in options.technology_lef:
        if not os.path.isfile(path):
            raise Failure(f"{path}: technology LEF file not found")

    gds = [(path, read_gds(path)) for path in options.gds]
    dbu = gds[0][1].dbu
    for path, layout in gds:
        if abs(layout.dbu - dbu) > 1e-12:
            raise Failure(f"{path}: database unit {layout.dbu:g} um, the other GDS files have {dbu:g} um")
    grid = round(options.grid / dbu)
    if grid < 1 or abs(grid * dbu - options.grid) > 1e-9:
        raise Failure(f"--grid {options.grid:g} is not a whole number of database units of {dbu:g} um")

    lef = [(path, read_lef(path, dbu)) for path in options.lef]
    macros = {}
    for path, layout in lef:
        for cell in layout.each_cell():
            if cell.child_cells():
                raise Failure(f"{path}: macro {cell.name} places vias, which the tables do not hold")
            if cell.name in macros:
                raise Failure(f"{path}: macro {cell.name} is also in {macros[cell.name][0]}")
            macros[cell.name] = (path, layout, cell)

    placed = [(path, *read_def(path, dbu, options.technology_lef + options.lef, macros))
              for path in options.defs]

    # GDS cells by name; cells that only serve as instances, such as Magic's device
    # cells, may repeat across files and are listed once by name
    cells = {}
    for path, layout in gds:
        for cell in layout.each_cell():
            whole = cell.is_top() or cell.name in macros
            if cell.name in cells:
                if whole or cells[cell.name][4]:
                    raise Failure(f"{path}: cell {cell.name} is also in {cells[cell.name][0]}")
                continue
            cells[cell.name] = (path, layout, cell, cell.is_top(), whole)

    table = Table()
    table.add("tables", "1", "dbu", f"{dbu:.12g}")
    geometry = Cells(layers, labels, connect, resistors, grid)
    for name in sorted(set(cells) | set(macros)):
        in_gds = name in cells
        top = in_gds and cells[name][3]
        table.add("cell", word(name), "gds", str(int(in_gds)), "top", str(int(top)),
                  "lef", str(int(name in macros)))
        if name in macros:
            _, layout, cell = macros[name]
            outline_record(table, name, layout, cell)
            pin_records(table, name, layout, cell)
        if in_gds and (top or name in macros):
            _, layout, cell, _, _ = cells[name]
            geometry.layer_records(table, name, layout, cell)
            geometry.label_records(table, name, layout, cell)
            geometry.net_records(table, name, layout, cell)
    for path, design, die, instances in placed:
        table.add("design", word(path), word(design))
        table.add("die", word(path), str(die.left), str(die.bottom), str(die.right), str(die.top))
        for instance in instances:
            name, master, x, y, orientation = instance
            table.add("instance", word(path), word(name), word(master), str(x), str(y), orientation)

    if options.merged_gds:
        merge(gds, dbu, options.merged_gds)
    table.write(options.output)


# Edra's cells come one to a file, while the marker database opens over one GDS.
def merge(gds, dbu, path):
    library = db.Layout()
    library.dbu = dbu
    for _, layout in gds:
        for top in layout.top_cells():
            library.create_cell(top.name).copy_tree(top)
    try:
        library.write(path)
    except RuntimeError as error:
        raise Failure(f"{path}: cannot write the merged GDS: {reader_message(error)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", required=True)
    parser.add_argument("--grid", type=float, required=True, help="manufacturing grid in um")
    parser.add_argument("--layers", nargs="+", action="extend", default=[], help="NAME=LAYER/DATATYPE")
    parser.add_argument("--labels", nargs="+", action="extend", default=[], help="LAYER/DATATYPE=NAME")
    parser.add_argument("--connect", nargs="+", action="extend", default=[], help="LAYER:LAYER")
    parser.add_argument("--resistors", nargs="+", action="extend", default=[],
                        help="CONDUCTOR:MARKER, a marker whose shapes cut the conductor's nets")
    parser.add_argument("--gds", nargs="+", action="extend", default=[], required=True)
    parser.add_argument("--lef", nargs="+", action="extend", default=[])
    parser.add_argument("--technology-lef", nargs="+", action="extend", default=[])
    parser.add_argument("--def", dest="defs", nargs="+", action="extend", default=[])
    parser.add_argument("--merged-gds")
    options = parser.parse_args()
    if os.path.exists(options.output):
        os.remove(options.output)
    try:
        run(options)
    except Failure as failure:
        print(f"shapes.py: {failure}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
