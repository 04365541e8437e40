"""Split the energy of a C-element cycle in benches/kit_comparison.sp by node.

Run from the repository root after the extractions that reports/kit_comparison.md
lists:  python3 benches/kit_energy.py

We run the C-element part of the deck again with device currents saved, and
count for every net inside each cell the charge that the device channels bring
to it while it rises. The supply charge less these is the current that crosses
from VPWR to VGND while both networks conduct, with any charge that one inner
net passes to another.
"""

import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD_NOMINAL = 1.8
DECK = ROOT / "benches" / "kit_comparison.sp"
WORK = ROOT / "build" / "kit_comparison"
RAW = WORK / "celem.raw"
PORTS = {"A", "B", "C", "VGND", "VNB", "VPB", "VPWR"}

# instance, cell, its supply source, its load
COPIES = [
    ("xce", "edra_c2_1", "vce", 10e-15),
    ("xck", "sky130_fd_sc_hd__maj3_1", "vck", 10e-15),
    ("xue", "edra_c2_1", "vue", 0.0),
    ("xuk", "sky130_fd_sc_hd__maj3_1", "vuk", 0.0),
]
CYCLES = [("B last", 1.9e-9, 9.9e-9), ("A last", 9.9e-9, 17.9e-9)]

# how each cell is wired for the capacitance check, in its port order
WIRING = {
    "edra_c2_1": "a b 0 0 vdd vdd y",
    "sky130_fd_sc_hd__maj3_1": "a b y 0 0 vdd vdd y",
}


def devices(cell):
    """Devices of an extracted cell as (name, drain, gate, source, model), and its ports."""
    text = (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()
    ports, found = None, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif re.fullmatch(r"X\d+", words[0]) and len(words) > 5 and "fet" in words[5]:
            found.append((words[0].lower(), words[1], words[2], words[3], words[5].lower()))
    if ports is None or not found:
        sys.exit(f"kit_energy: no subcircuit or no devices in build/extracted/{cell}.spice")
    return ports, found


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    data = path.read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    if not body:
        sys.exit(f"kit_energy: {path} is not a binary raw file")
    lines = head.decode().splitlines()
    count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + i].split()[1].lower() for i in range(count)]
    names = [name[2:-1] if name.startswith(("v(", "i(@")) else name for name in names]
    values = numpy.frombuffer(body[: 8 * count * points], dtype="<f8").reshape(points, count)
    return {name: values[:, i] for i, name in enumerate(names)}


def rise_charge(time, current, start, stop):
    """Charge of the positive part of a current over a window."""
    keep = (time >= start) & (time <= stop)
    return numpy.trapezoid(numpy.clip(current[keep], 0, None), time[keep])


def capacitances(deck, cell):
    """Wiring, junction and gate capacitance of each inner net and the output, in fF.

    Junction and gate values are the mean of the operating points at A = B = 0 and
    A = B = 1. The kit's C is its X, so C's wiring and gates count on X.
    """
    models = "".join(line + "\n" for line in deck.splitlines()
                     if line.startswith((".param MC_MM", ".include $PDK_ROOT")))
    ports, found = devices(cell)
    joined = {"C": ports[-1]}
    wires = {}
    for line in (ROOT / "build" / "extracted" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            first, second = (joined.get(net, net) for net in words[1:3])
            if first != second:
                for net in (first, second):
                    wires[net] = wires.get(net, 0.0) + float(words[3])
    names = {name: f"m.xu.{name}.m{model}" for name, drain, gate, source, model in found}
    total = {}
    for level in (0, VDD_NOMINAL):
        text = (f"capacitance check\n{models}.include {ROOT}/build/extracted/{cell}.spice\n.temp 25\n"
                f"Vdd vdd 0 {VDD_NOMINAL}\nVa a 0 {level}\nVb b 0 {level}\nXu {WIRING[cell]} {cell}\n"
                ".control\nop\n"
                + "".join(f"print @{m}[capbd] @{m}[capbs] @{m}[cgg]\n" for m in names.values())
                + ".endc\n.end\n")
        (WORK / "capacitance.sp").write_text(text)
        run = subprocess.run(["ngspice", "-b", str(WORK / "capacitance.sp")], capture_output=True, text=True)
        values = {key: float(value) for key, value in re.findall(r"^@(\S+)\s*=\s*(\S+)", run.stdout, re.M)}
        if run.returncode != 0 or len(values) != 3 * len(names):
            sys.exit(f"kit_energy: the operating point of {cell} gave {len(values)} of {3 * len(names)} values")
        for name, drain, gate, source, model in found:
            for net, key in ((drain, "capbd"), (source, "capbs"), (gate, "cgg")):
                net = joined.get(net, net)
                part = "gate" if key == "cgg" else "junction"
                total[(net, part)] = total.get((net, part), 0.0) + values[f"{names[name]}[{key}]"] / 2
    nets = sorted({net for net, part in total} - PORTS - {"A", "B"}, key=lambda net: (net != ports[-1], net))
    return [(net, 1e15 * wires.get(net, 0.0), 1e15 * total.get((net, "junction"), 0.0),
             1e15 * total.get((net, "gate"), 0.0)) for net in nets if (net, "junction") in total]


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    deck = DECK.read_text()
    part = deck[: deck.index("* latches")]
    part = re.sub(r"^\.include build/extracted/edra_mutex_1\.spice\n", "", part, flags=re.M)
    part = part.replace(".include build/", f".include {ROOT}/build/")
    (WORK / "energy.sp").write_text(
        part
        + ".option savecurrents\n.control\nset num_threads=1\ntran 1p 18n 0 5p\n"
        + f"write {RAW}\n.endc\n.end\n"
    )
    if not RAW.exists() or "--again" in sys.argv:
        run = subprocess.run(["ngspice", "-b", str(WORK / "energy.sp")], capture_output=True, text=True)
        (WORK / "energy.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or "rror" in run.stdout + run.stderr or not RAW.exists():
            sys.exit(f"kit_energy: ngspice failed, see {WORK / 'energy.log'}")

    vectors = read_raw(RAW)
    time = vectors["time"]
    vdd = float(vectors["vdd"][0])
    rows = []
    for instance, cell, supply, load in COPIES:
        ports, found = devices(cell)
        line = re.search(rf"^{instance} (.*) {cell}$", deck, re.M | re.I)
        if not line:
            sys.exit(f"kit_energy: no instance {instance} of {cell} in {DECK}")
        outside = dict(zip(ports, line.group(1).split()))

        def voltage(net):
            if net in outside:
                return numpy.zeros_like(time) if outside[net] == "0" else vectors[outside[net].lower()]
            return vectors[f"{instance}.{net}".lower()]

        # ngspice gives the channel current's size, so its direction comes from the terminals
        out_port = ports[-1]
        inflow = {}
        rail = {key: numpy.zeros_like(time) for key in ("output", "first", "output_gnd", "first_gnd")}
        stage = set()
        for name, drain, gate, source, model in found:
            size = vectors[f"@m.{instance}.{name}.m{model}[id]"]
            current = numpy.sign(voltage(drain) - voltage(source)) * size
            for net, sign in ((drain, -1.0), (source, 1.0)):
                if net not in PORTS:
                    inflow[net] = inflow.get(net, numpy.zeros_like(time)) + sign * current
                elif net in ("VPWR", "VGND"):
                    other = source if net == drain else drain
                    key = ("output" if other == out_port else "first") + ("" if net == "VPWR" else "_gnd")
                    rail[key] += -sign * current if net == "VPWR" else sign * current
            if out_port in (drain, source):
                stage.add(gate)
        if len(stage) != 1:
            sys.exit(f"kit_energy: {cell} has no single net on the gates of its output stage")
        stage = stage.pop()

        for label, start, stop in CYCLES:
            window = (time >= start) & (time <= stop)
            supplied = -numpy.trapezoid(vectors[f"i({supply})"][window], time[window])
            output = numpy.trapezoid(rail["output"][window], time[window])
            first = numpy.trapezoid(rail["first"][window], time[window])
            crossing = {key: numpy.trapezoid(numpy.clip(numpy.minimum(rail[key], rail[key + "_gnd"]), 0, None)[window],
                                             time[window]) for key in ("output", "first")}
            stage_rise = rise_charge(time, inflow[stage], start, stop)
            rows.append((cell, "10 fF" if load else "none", label, *(1e15 * vdd * q for q in (
                supplied - load * vdd, output + first - supplied,
                output - crossing["output"] - load * vdd, crossing["output"],
                stage_rise, first - crossing["first"] - stage_rise, crossing["first"]))))

    print("| cell | load | cycle | cell energy | unaccounted | output node | output crossing |"
          " stage node | inner nets | first stage crossing |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for cell, load, label, *energy in rows:
        print(f"| {cell} | {load} | {label} | " + " | ".join(f"{e:.1f}" for e in energy) + " |")

    print()
    print("| cell | net | wiring (fF) | junctions (fF) | gates (fF) | total (fF) |")
    print("|---|---|---|---|---|---|")
    for cell in WIRING:
        for net, wire, junction, gate in capacitances(deck, cell):
            print(f"| {cell} | {net} | {wire:.2f} | {junction:.2f} | {gate:.2f} | {wire + junction + gate:.2f} |")


if __name__ == "__main__":
    main()
