"""Short tests of the spec benches in plain ngspice at tt.

Most stand-ins drive their outputs from sources, so that a figure sits just past
its limit or a worst case falls in a chosen window. The mutex cases use a Seitz
mutex of their own, so that they do not move with edra_mutex_1.
"""

import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.8
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_bjt.spice",
          "continuous/models_diodes.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice",
          "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
          "rescap/res_typical__cap_typical__lin.spice"]

# The kit's tt section, file by file, reads in a fraction of a second where .lib takes about ten.
HEADER = f"""* bench test at tt, {VDD} V, 25 C
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
""" + "".join(f".include $PDK_ROOT/sky130A/libs.tech/combined/{name}\n" for name in MODELS) + f"""\
.param vdd={VDD}
.temp 25
.include {ROOT}/cells/edra_inv_1/edra_inv_1.spice
"""

SEITZ = """
.subckt seitz R1 R2 VGND VNB VPB VPWR G1 G2
XP1 n1 R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1 n1 R1 x1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 x1 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 n2 R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN3 n2 R2 x2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 x2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP5 G1 n1 n2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN5 G1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 G2 n2 n1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN6 G2 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def pwl(points):
    """A PWL source text from (ns, share of VDD) pairs."""
    return "PWL(" + " ".join(f"{t}n {v * VDD:.6g}" for t, v in points) + ")"


def c2_output(bumps=()):
    """edra_c2_1 driving Y from a source: up from 12.2 to 24.2 ns, with bumps (ns, height)."""
    points = [(0, 0), (12.2, 0), (12.3, 1), (24.2, 1), (24.3, 0), (40, 0)]
    for at, height in bumps:
        level = 1 if 12.3 < at < 24.2 else 0
        peak = level - height if level else height
        points += [(at, level), (at + 0.05, peak), (at + 0.1, level)]
    return (".subckt edra_c2_1 A B VGND VNB VPB VPWR Y\n"
            f"VY Y VGND {pwl(sorted(points))}\n.ends\n")


def c2r_output(bumps=()):
    """edra_c2r_1 of celem.sp from a source, up from 12.2 to 24.2 ns."""
    return c2_output(bumps).replace("edra_c2_1 A B", "edra_c2r_1 A B RESET_B")


def ac2_output(low_first=0.0, low_second=0.0, bumps=()):
    """edra_ac2_1 from a source: up at 8.2 ns, down to the given shares after 16 and 20 ns,
    with bumps (ns, height) away from its level."""
    points = [(0, 0), (8.2, 0), (8.3, 1), (16.2, 1), (16.4, low_first), (18.2, low_first),
              (18.3, 1), (20.2, 1), (20.4, low_second), (40, low_second)]
    for at, height in bumps:
        level = 1 if 8.3 < at < 16.2 else 0
        peak = level - height if level else height
        points += [(at, level), (at + 0.05, peak), (at + 0.1, level)]
    return (".subckt edra_ac2_1 A B VGND VNB VPB VPWR Y\n"
            f"VY Y VGND {pwl(sorted(points))}\n.ends\n")


def celem(c2=(), c2r=(), ac2=None):
    """Stand-ins for all three C-elements of celem.sp."""
    return c2_output(c2) + c2r_output(c2r) + (ac2 if ac2 is not None else ac2_output())


def reset_output(points):
    """edra_c2r_1 of reset.sp driving Y from a source."""
    return (".subckt edra_c2r_1 A B RESET_B VGND VNB VPB VPWR Y\n"
            f"VY Y VGND {pwl(points)}\n.ends\n")


def mutex(extra=""):
    """The test's Seitz mutex as edra_mutex_1, with added lines inside."""
    return (SEITZ + ".subckt edra_mutex_1 R1 R2 VGND VNB VPB VPWR G1 G2\n"
            + (extra or "X0 R1 R2 VGND VNB VPB VPWR G1 G2 seitz\n") + ".ends\n")


def planted(grant, share):
    """The test's mutex with a pulse added to one grant at 1.5 ns, when arbitration is over."""
    other = "G2" if grant == "G1" else "G1"
    inner = {grant: "inner", other: other}
    pulse = pwl([(0, 0), (1.5, 0), (1.52, share), (1.54, 0)])
    return mutex(f"X0 R1 R2 VGND VNB VPB VPWR {inner['G1']} {inner['G2']} seitz\n"
                 f"VP pulse VGND {pulse}\nBP {grant} VGND V=V(inner)+V(pulse)\n")


def run(deck, cells, header=HEADER):
    """Prints of a deck with these cells, and ngspice's exit status."""
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "run.sp"
        path.write_text(header + cells + body)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    return figures(done.stdout), done.returncode


def sample(ac2):
    """Figures of celem.sp as a mismatch sample, with the other two C-elements held."""
    header = HEADER.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    if header == HEADER:
        raise RuntimeError("HEADER no longer sets MC_MM_SWITCH")
    found, status = run("celem.sp", celem(ac2=ac2), header)
    return found if status == 0 else {}


def figures(output):
    """The figures that a deck printed as name = number."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def near(value, target, tolerance=0.01):
    return value is not None and abs(value - target) <= tolerance


CASES = {
    # held output of edra_c2_1, just past the limit and under it
    "c2_hold_past_limit": lambda: near(run("celem.sp", celem(c2=[(3, 0.11)]))[0].get("c2_1_hold"), 0.11),
    "c2_hold_under_limit": lambda: near(run("celem.sp", celem(c2=[(3, 0.09)]))[0].get("c2_1_hold"), 0.09),
    # the worst window wins in either order, Y = 0 with B toggling against Y = 1 with B toggling
    "c2_hold_worst_first": lambda: near(
        run("celem.sp", celem(c2=[(3, 0.08), (19, 0.03)]))[0].get("c2_1_hold"), 0.08),
    "c2_hold_worst_last": lambda: near(
        run("celem.sp", celem(c2=[(3, 0.03), (19, 0.08)]))[0].get("c2_1_hold"), 0.08),
    # a C-element whose output never rises has no hold figure under the limit
    "c2_hold_stuck_low": lambda: run("celem.sp", c2_output().replace("12.3n 1.8", "12.3n 0")
                                     .replace("24.2n 1.8", "24.2n 0") + c2r_output() + ac2_output())[0].get("c2_1_hold", 0) > 0.9,
    # a missing cell must leave no figure
    "c2_hold_missing_cell": lambda: "c2_1_hold" not in run("celem.sp", c2r_output() + ac2_output())[0],
    # RESET_B toggling while Y = 0 counts for edra_c2r_1, and edra_c2_1 does not stand in for it
    "c2r_hold_reset_window": lambda: near(
        run("celem.sp", celem(c2=[(3, 0.05)], c2r=[(37, 0.11)]))[0].get("c2r_1_hold"), 0.11),
    "c2r_hold_apart": lambda: near(
        run("celem.sp", celem(c2=[(3, 0.11)], c2r=[(37, 0.05)]))[0].get("c2r_1_hold"), 0.05),
    # edra_ac2_1 switches only if Y gets under a tenth of VDD in both orders
    # a mismatch sample, which measures switch_ac2_1 alone
    "ac2_sample_figures": lambda: sorted(sample(ac2_output(0.09, 0.09))) == [
        "ac2_1_switch_low", "ac2_1_switches"],
    "ac2_sample_past_second": lambda: sample(ac2_output(0.0, 0.11)).get("ac2_1_switches") == 0,
    "ac2_sample_low_first": lambda: near(sample(ac2_output(0.05, 0.03)).get("ac2_1_switch_low"), 0.05),
    "ac2_sample_low_last": lambda: near(sample(ac2_output(0.03, 0.05)).get("ac2_1_switch_low"), 0.05),
    "ac2_switch_under": lambda: run("celem.sp", celem(ac2=ac2_output(0.09, 0.09)))[0].get("ac2_1_switches") == 1,
    "ac2_switch_past_first": lambda: run("celem.sp", celem(ac2=ac2_output(0.11, 0.0)))[0].get("ac2_1_switches") == 0,
    "ac2_switch_past_second": lambda: run("celem.sp", celem(ac2=ac2_output(0.0, 0.11)))[0].get("ac2_1_switches") == 0,
    # edra_ac2_1's held output, just past and under the limit, the worst window in either order
    "ac2_hold_past_limit": lambda: near(
        run("celem.sp", celem(ac2=ac2_output(bumps=[(3, 0.11)])))[0].get("ac2_1_hold"), 0.11),
    "ac2_hold_under_limit": lambda: near(
        run("celem.sp", celem(ac2=ac2_output(bumps=[(3, 0.09)])))[0].get("ac2_1_hold"), 0.09),
    "ac2_hold_worst_first": lambda: near(
        run("celem.sp", celem(ac2=ac2_output(bumps=[(3, 0.08), (11, 0.03)])))[0].get("ac2_1_hold"), 0.08),
    "ac2_hold_worst_last": lambda: near(
        run("celem.sp", celem(ac2=ac2_output(bumps=[(3, 0.03), (11, 0.08)])))[0].get("ac2_1_hold"), 0.08),
    "ac2_hold_missing_cell": lambda: "ac2_1_hold" not in run("celem.sp", c2_output() + c2r_output())[0],
    # reset holds Y under a tenth of VDD, then loses just past it
    "reset_holds": lambda: reset_case([(12, 0), (12.05, 0.09), (12.1, 0)], wins=1),
    "reset_loses": lambda: reset_case([(12, 0), (12.05, 0.11), (12.1, 0)], wins=0),
    "reset_never_falls": lambda: reset_never_falls(),
    "reset_not_set": lambda: run("reset.sp", reset_output([(0, 0), (40, 0)]))[1] != 0,
    # the mutex: fit against the decade, overlap and glitch at their limits, and broken cells
    "mutex_tau_decade": lambda: mutex_tau(),
    "mutex_overlap_past": lambda: run("mutex.sp", planted("G2", 0.51))[0].get("exclusive") == 0,
    "mutex_overlap_under": lambda: run("mutex.sp", planted("G2", 0.49))[0].get("exclusive") == 1,
    "mutex_glitch_g1": lambda: near(run("mutex.sp", planted("G1", 0.16))[0].get("glitch"), 0.16),
    "mutex_glitch_g2": lambda: near(run("mutex.sp", planted("G2", 0.14))[0].get("glitch"), 0.14),
    "mutex_no_arbiter": lambda: mutex_no_arbiter(),
    "mutex_never_grants": lambda: run("mutex.sp", mutex("R0 G1 VGND 1k\nR1 G2 VGND 1k\n"))[1] != 0,
    "mutex_one_side": lambda: run("mutex.sp", mutex("E1 G1 VGND R1 VGND 1\nR1 G2 VGND 1k\n"))[1] != 0,
}


def reset_case(bump, wins):
    """Y up at 4.2 ns, down at 6.2 ns, with a bump while RESET_B is low."""
    figures, status = run("reset.sp", reset_output(
        [(0, 0), (4.2, 0), (4.3, 1), (6.2, 1), (6.3, 0)] + bump + [(16.2, 0), (16.3, 1), (40, 1)]))
    return status == 0 and figures.get("c2r_1_wins") == wins and 0.1 < figures.get("c2r_1_ns", 0) < 0.3


def reset_never_falls():
    figures, status = run("reset.sp", reset_output([(0, 0), (4.2, 0), (4.3, 1), (40, 1)]))
    return status == 0 and figures.get("c2r_1_wins") == 0 and "c2r_1_ns" not in figures


def mutex_tau():
    figures, status = run("mutex.sp", mutex())
    tau, decade = figures.get("tau_ps"), figures.get("tau_decade_ps")
    print(f"    tau {tau} ps, from a decade {decade} ps")
    return status == 0 and tau and decade and abs(tau - decade) < 0.03 * tau


def mutex_no_arbiter():
    figures, status = run("mutex.sp", mutex("E1 G1 VGND R1 VGND 1\nE2 G2 VGND R2 VGND 1\n"))
    return status == 0 and figures.get("exclusive") == 0 and "tau_ps" not in figures


def main(cases=None, program="bench_tests"):
    """Runs the named cases, or all, and prints ok or FAIL for each. A case that raises
    one of the errors a run can meet fails with its message."""
    cases = CASES if cases is None else cases
    names = sys.argv[1:] or list(cases)
    unknown = [name for name in names if name not in cases]
    if unknown:
        sys.exit(f"{program}: no case {', '.join(unknown)}")
    failed = []
    for name in names:
        try:
            ok = bool(cases[name]())
        except (OSError, RuntimeError, ValueError, KeyError, subprocess.CalledProcessError) as error:
            print(f"    {error}")
            ok = False
        print(f"{'ok  ' if ok else 'FAIL'} {name}", flush=True)
        if not ok:
            failed.append(name)
    print(f"{len(names) - len(failed)} passed, {len(failed)} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
