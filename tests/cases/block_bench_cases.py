"""Short tests of benches/block.sp and block/extract.tcl, in plain ngspice and Magic at tt.

The counter cases replace the block with sources that draw ack and out_req token by
token, so that the count is known. The stand-in cases build the block from its RTL
with the extracted cells, as tests/cases/block_bench_netlist.tcl writes it.
"""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench_tests  # noqa: E402

CELLS = ["edra_inv_1", "edra_c2_1", "edra_c2r_1", "edra_ac2_1", "edra_mutex_1"]
SCHEMATIC_INVERTER = f".include {ROOT}/cells/edra_inv_1/edra_inv_1.spice\n"
PORTS = "reset_b req1 out_ack1 req2 out_ack2 VGND VNB VPB VPWR ack1 out_req1 ack2 out_req2"
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")]


WINDOWS = ".param tcompete=130n talone=25n"


def run(netlist, extracted=False, change=None, compete="30n"):
    """Prints of block.sp on this block netlist text, and ngspice's exit status. The
    netlist sits where the deck's include finds it under $ROOT; None leaves it out.
    A change is an (old, new) pair of the deck's text. The competing run is cut to
    compete, which is all that a case needs, to keep the tests short."""
    if SCHEMATIC_INVERTER not in bench_tests.HEADER:
        raise RuntimeError("bench_tests.HEADER no longer includes the schematic inverter")
    header = bench_tests.HEADER
    cells = ""
    if extracted:
        header = header.replace(SCHEMATIC_INVERTER, "")
        cells = "".join(f".include {ROOT}/build/extracted/{cell}.spice\n" for cell in CELLS)
    body = (ROOT / "benches" / "block.sp").read_text().split("\n", 1)[1]
    if body.count(WINDOWS) != 1:
        raise RuntimeError(f"block.sp no longer holds '{WINDOWS}'")
    body = body.replace(WINDOWS, f".param tcompete={compete} talone=25n")
    if change is not None:
        if body.count(change[0]) != 1:
            raise RuntimeError(f"block.sp holds '{change[0]}' {body.count(change[0])} times")
        body = body.replace(*change)
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        if netlist is not None:
            (folder / "build" / "block").mkdir(parents=True)
            (folder / "build" / "block" / "edra_handshake.spice").write_text(netlist)
        deck = folder / "run.sp"
        deck.write_text(header + cells + body)
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                              cwd=folder, env=dict(os.environ, ROOT=str(folder)))
    return bench_tests.figures(done.stdout), done.returncode


# counter

def token(**changes):
    """Edges of one token from its start, in ns, each with the level it goes to as a share
    of VDD. The deck's client and channel answer these about 0.35 ns later."""
    edges = {"ack": [(0.0, 1.0), (1.2, 0.0)], "out_req": [(0.2, 1.0), (1.4, 0.0)]}
    edges.update(changes)
    return edges


def wave(tokens, start, signal, period=3.0):
    """PWL points of one signal over tokens that start a period apart, 50 ps edges."""
    points = [(0.0, 0.0)]
    for index, edges in enumerate(tokens):
        for at, level in edges[signal]:
            at += start + index * period
            points += [(at, points[-1][1]), (at + 0.05, level)]
    return points


def fake_block(tokens1, tokens2):
    """edra_handshake with ack and out_req of each client drawn from sources."""
    lines = [f".subckt edra_handshake {PORTS}"]
    for client, tokens, start in ((1, tokens1, 4.0), (2, tokens2, 4.5)):
        for signal in ("ack", "out_req"):
            lines.append(f"V{signal}{client} {signal}{client} VGND "
                         f"{bench_tests.pwl(wave(tokens, start, signal))}")
    return "\n".join(lines + [".ends edra_handshake", ""])


def counts(tokens1, tokens2):
    figures, status = run(fake_block(tokens1, tokens2))
    return status, figures.get("client1_cycles"), figures.get("client2_cycles")


def normal(count):
    return [token() for _ in range(count)]


def planted(change, count=5, at=2):
    """Five tokens of client 1, the third changed."""
    tokens = normal(count)
    tokens[at] = change
    return tokens


def oscillation():
    """ack of the third token swings rail to rail every 0.1 ns for 5 ns."""
    edges = [(0.1 * step, float(step % 2 == 0)) for step in range(50)]
    return token(ack=edges)


def runt():
    """out_req of the third token swings between 35 % and 65 % of VDD, never to 90 %."""
    edges = [(0.2 + 0.2 * step, 0.65 if step % 2 == 0 else 0.35) for step in range(8)]
    return token(out_req=edges + [(1.8, 0.0)])


def complete():
    figures, status = run(fake_block(normal(5), normal(5)))
    times = [figures.get(name) for name in ("client1_competing_ns", "client2_competing_ns",
                                            "client1_alone_ns", "client2_alone_ns")]
    print(f"    cycles {figures.get('client1_cycles')} {figures.get('client2_cycles')}, times {times}")
    return (status == 0 and figures.get("client1_cycles") == 5 and figures.get("client2_cycles") == 5
            and all(bench_tests.near(time, 3.0, 0.01) for time in times))


# stand-in

def standin(rtl_text):
    """The stand-in netlist of this RTL text."""
    with tempfile.TemporaryDirectory() as folder:
        rtl = pathlib.Path(folder) / "edra_handshake.v"
        rtl.write_text(rtl_text)
        out = pathlib.Path(folder) / "edra_handshake.spice"
        subprocess.run(["tclsh", str(ROOT / "tests" / "cases" / "block_bench_netlist.tcl"),
                        str(rtl), str(out)], check=True)
        return out.read_text()


def first_plan_rtl():
    """The RTL with tests/faults/first_plan_loop.patch applied to a copy: B of request_N
    on the first stage's output ackN instead of holdN."""
    with tempfile.TemporaryDirectory() as folder:
        rtl = pathlib.Path(folder) / "block" / "rtl" / "edra_handshake.v"
        rtl.parent.mkdir(parents=True)
        rtl.write_text((ROOT / "block" / "rtl" / "edra_handshake.v").read_text())
        # git must not take the copy for part of a repository above it
        subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "first_plan_loop.patch")],
                       cwd=folder, check=True, capture_output=True,
                       env=dict(os.environ, GIT_CEILING_DIRECTORIES=str(pathlib.Path(folder).parent)))
        return rtl.read_text()


TYPICAL = {}


def typical():
    """block.sp at tt on the stand-in of the committed RTL, run once."""
    if not TYPICAL:
        rtl = (ROOT / "block" / "rtl" / "edra_handshake.v").read_text()
        TYPICAL.update(zip(("figures", "status"), run(standin(rtl), extracted=True, compete="70n")))
    return TYPICAL["figures"], TYPICAL["status"]


def standin_cycles():
    figures, status = typical()
    print(f"    {figures}")
    needed = ("client1_alone_ns", "client2_alone_ns", "client1_competing_ns", "client2_competing_ns")
    return (status == 0 and figures.get("client1_cycles", 0) >= 20
            and figures.get("client2_cycles", 0) >= 20 and all(name in figures for name in needed))


def first_plan_loop():
    figures, status = run(standin(first_plan_rtl()), extracted=True)
    print(f"    {figures}")
    return (status == 0 and figures.get("client1_cycles") is not None
            and figures.get("client2_cycles") is not None
            and figures["client1_cycles"] <= 1 and figures["client2_cycles"] <= 1)


def inverted_channel():
    """The channels closed by an inverter, out_ack = !out_req, on the committed block."""
    rtl = (ROOT / "block" / "rtl" / "edra_handshake.v").read_text()
    figures, status = run(standin(rtl), extracted=True, change=(
        ".model channel d_inverter(", ".model channel d_buffer("))
    print(f"    {figures}")
    return status == 0 and figures.get("client1_cycles") == 0 and figures.get("client2_cycles") == 0


def liberty_period(clients):
    """Client 1's cycle time from Liberty at tt, with the deck's closing delays."""
    deck = (ROOT / "benches" / "block.sp").read_text()
    delays = dict(re.findall(r"\b(dreq|dack)=(\d+(?:\.\d+)?)p\b", deck))
    script = f"""
source {ROOT}/tests/cases/block_bench_liberty.tcl
set history [block_liberty::simulate {ROOT}/lib/edra_tt_025C_1v80.lib \
    {float(delays['dreq']) / 1000} {float(delays['dack']) / 1000} 100 {{{clients}}}]
puts [block_liberty::period $history req1 2]
"""
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    return float(done.stdout)


def liberty_band(name, clients):
    """The bench's cycle time of client 1 within 10 % of the one from Liberty."""
    figures, status = typical()
    bench, table = figures.get(name), liberty_period(clients)
    print(f"    {name} {bench} ns from ngspice, {table:.4f} ns from Liberty")
    return status == 0 and bench is not None and abs(bench / table - 1) <= 0.10


# extraction

def extraction(*options, gds=None):
    """Exit status and messages of block/extract.tcl on the stand-in layout."""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        out = folder / "out" / "edra_handshake.spice"
        if gds is None:
            gds = folder / "block.gds"
            subprocess.run([os.environ.get("PYTHON_EXE", "python3"),
                            str(ROOT / "tests" / "cases" / "block_bench_gds.py"), str(gds), *options],
                           check=True)
        elif callable(gds):
            gds = gds(folder)
        done = subprocess.run(MAGIC + [str(ROOT / "block" / "extract.tcl")], capture_output=True,
                              text=True, stdin=subprocess.DEVNULL,
                              env=dict(os.environ, EDRA_BLOCK_GDS=str(gds), EDRA_BLOCK_SPICE=str(out)))
        said = [line for line in (done.stdout + done.stderr).splitlines()
                if line.startswith("block-extract:")]
        header = ""
        if out.exists():
            header = next((line for line in out.read_text().splitlines() if line.startswith(".subckt")), "")
    for line in said:
        print(f"    {line}")
    wrote = any(line.startswith("block-extract: wrote") for line in said)
    return done.returncode, wrote, header


def garbled(folder):
    """The stand-in layout cut short."""
    whole = folder / "whole.gds"
    subprocess.run([os.environ.get("PYTHON_EXE", "python3"),
                    str(ROOT / "tests" / "cases" / "block_bench_gds.py"), str(whole)], check=True)
    cut = folder / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:2000])
    return cut


def extract_passes(*options):
    status, wrote, header = extraction(*options)
    return status == 0 and wrote and header == f".subckt edra_handshake {PORTS}"


def extract_fails(*options, gds=None):
    status, wrote, header = extraction(*options, gds=gds)
    return status != 0 and not wrote and header == ""


CASES = {
    # five full tokens a client, 3 ns apart, counted and timed
    "counter_complete": complete,
    # the clients' counts apart, in both orders
    "counter_unequal_first": lambda: counts(normal(5), normal(3)) == (0, 5, 3),
    "counter_unequal_second": lambda: counts(normal(3), normal(5)) == (0, 3, 5),
    # ack falls before req does
    "counter_client_order": lambda: counts(
        planted(token(ack=[(0.0, 1.0), (0.2, 0.0)])), normal(5)) == (0, 2, 5),
    # out_req rises before the token's ack
    "counter_channel_order": lambda: counts(
        planted(token(out_req=[(-0.3, 1.0), (1.4, 0.0)])), normal(5)) == (0, 2, 5),
    "counter_oscillation": lambda: counts(planted(oscillation()), normal(5)) == (0, 2, 5),
    "counter_runt": lambda: counts(planted(runt()), normal(5)) == (0, 2, 5),
    # ack stays up from the third token on, and a loop that never starts
    "counter_stuck": lambda: counts(normal(2) + [token(ack=[(0.0, 1.0)])], normal(5)) == (0, 2, 5),
    "counter_idle": lambda: counts([], normal(5)) == (0, 0, 5),
    # the hysteresis: ack up to 92 % and 88 % of VDD, down to 8 % and 12 %
    "counter_high_over": lambda: counts(
        planted(token(ack=[(0.0, 0.92), (1.2, 0.0)])), normal(5)) == (0, 5, 5),
    "counter_high_under": lambda: counts(
        planted(token(ack=[(0.0, 0.88), (1.2, 0.0)])), normal(5)) == (0, 2, 5),
    "counter_low_under": lambda: counts(
        planted(token(ack=[(0.0, 1.0), (1.2, 0.08)])), normal(5)) == (0, 5, 5),
    "counter_low_over": lambda: counts(
        planted(token(ack=[(0.0, 1.0), (1.2, 0.12)])), normal(5)) == (0, 2, 5),
    # no block netlist, and one cut short
    "block_missing": lambda: "client1_cycles" not in run(None)[0],
    "block_garbled": lambda: "client1_cycles" not in run(fake_block(normal(5), normal(5))
                                                       .split(".ends")[0][:200])[0],
    # the committed block, and the first plan's loop with B of request_N on ackN
    "standin_cycles": standin_cycles,
    "first_plan_loop": first_plan_loop,
    # out_ack = !out_req holds the second stage, so no token completes
    "inverted_channel": inverted_channel,
    # client 1's cycle times at tt against an event simulation of Liberty's delays
    "liberty_competing": lambda: liberty_band("client1_competing_ns", "1 2"),
    "liberty_alone": lambda: liberty_band("client1_alone_ns", "1"),
    # extraction at its device count, one device short, one cell more
    "extract_complete": lambda: extract_passes(),
    "extract_device_short": lambda: extract_fails("--drop-device"),
    "extract_extra_cell": lambda: extract_passes("--extra-cell"),
    "extract_lost_port": lambda: extract_fails("--drop-port", "out_req2"),
    # a second supply label, VPWR on a square of its own beside the rail's VDD
    "extract_two_supplies": lambda: extract_fails("--extra-port", "VPWR"),
    "extract_missing": lambda: extract_fails(gds="/nonexistent/block.gds"),
    "extract_garbled": lambda: extract_fails(gds=garbled),
}


if __name__ == "__main__":
    bench_tests.main(CASES, "block_bench_cases")
