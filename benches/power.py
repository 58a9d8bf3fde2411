#!/usr/bin/env python3
"""power: supply power of bq_afe and bq_ctrl at the corner's supply (row 7; a command bench).

Two transients on one thread, one after the other, in the run folder ($SIGNOFF_DIR), each with
the corner's header ($SIGNOFF_HEADER) and the listed cells ($SIGNOFF_NETLIST):
    1. benches/power_afe.sp: bq_afe on the board converting, LOOP_RST falling at 73.5 us; its
       supply power over 8 clocks from 1 us after the release (analog_uw), and its bit stream;
    2. benches/power_ctrl.sp: bq_ctrl's routed netlist on transistors alone, clocked by the same
       board clock and fed that bit stream as a PWL source; its supply power over its own
       8-clock window from 1 us after the LOOP_RST release it makes (ctrl_uw).
Both blocks sit on the same ideal supply, so their currents add: total_uw = analog_uw + ctrl_uw.
The two decks agree on the release (within 10 ns) or there is no figure. One transient with
both blocks took 1198 s alone on the machine and 27 minutes under CI's load, the two decks
56 s and 590 s beside four other runs (design-failure notes, the power run timed out in CI):
in one transient the 248 cells were evaluated at every time point of bq_afe too.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.blocks import BlockRunError, bench_deck  # noqa: E402

# the two decks' releases of LOOP_RST may differ by this much (s)
RELEASE_TOL = 10e-9
# BS edges in the PWL source (s), as the comparator's latch drives them
EDGE = 1e-9


def run(wd, name):
    """benches/NAME.sp with the corner's header and cells (model/blocks.py's bench_deck): its
    figures; its own 'power:' lines (why it gave no figure) are printed."""
    try:
        figs = bench_deck(name, wd)
    except BlockRunError as e:
        sys.exit(f"power: {e}")
    for line in open(os.path.join(wd, name + ".log")):
        if line.startswith("power:"):
            print(line.rstrip())
    return figs


def bs_pwl(wd, vdd):
    """bs.txt (time, V) of the first deck as a PWL source with EDGE-long edges at vdd/2."""
    pts = []
    for line in open(os.path.join(wd, "bs.txt")):
        tok = line.split()
        if len(tok) != 2:
            sys.exit(f"power: bs.txt: unparsed line {line.strip()!r}")
        pts.append((float(tok[0]), float(tok[1])))
    if len(pts) < 2:
        sys.exit("power: bs.txt holds no bit stream")
    level = pts[0][1] > vdd / 2
    pwl = [(0.0, vdd if level else 0.0)]
    edges = 0
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        if (vb > vdd / 2) != level:
            # the crossing, interpolated; the source moves from EDGE/2 before to EDGE/2 after
            tc = ta + (tb - ta) * (vdd / 2 - va) / (vb - va)
            t0 = max(tc - EDGE / 2, pwl[-1][0] + 1e-12)
            pwl.append((t0, vdd if level else 0.0))
            level = not level
            pwl.append((t0 + EDGE, vdd if level else 0.0))
            edges += 1
    lines = ["* BS of the first deck (power_afe), written by benches/power.py: "
             f"{edges} edges at vdd/2, {EDGE * 1e9:g} ns each"]
    lines.append("vbs bs 0 pwl(")
    for t, v in pwl:
        lines.append(f"+ {t:.6e} {v:g}")
    lines.append("+ )")
    with open(os.path.join(wd, "bs_pwl.inc"), "w") as f:
        f.write("\n".join(lines) + "\n")
    return edges


def main():
    wd = os.environ.get("SIGNOFF_DIR")
    if not wd:
        sys.exit("power: run through signoff (a command bench)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    afe = run(wd, "power_afe")
    for key in ("afe_release_us", "analog_uw", "ref_uw"):
        if key not in afe:
            sys.exit(f"power: power_afe gave no {key}")
    edges = bs_pwl(wd, vdd)
    print(f"bs_edges = {edges}")
    ctl = run(wd, "power_ctrl")
    for key in ("accept_us", "release_us", "ctrl_uw"):
        if key not in ctl:
            sys.exit(f"power: power_ctrl gave no {key}")
    gap = abs(ctl["release_us"] - afe["afe_release_us"]) * 1e-6
    print(f"accept_us = {ctl['accept_us']:.4f}")
    print(f"release_us = {ctl['release_us']:.4f}")
    if gap > RELEASE_TOL:
        sys.exit(f"power: bq_ctrl released LOOP_RST at {ctl['release_us']:.4f} us, the first "
                 f"deck at {afe['afe_release_us']:.4f} us; no figure")
    total = afe["analog_uw"] + ctl["ctrl_uw"]
    print(f"analog_uw = {afe['analog_uw']:.4f}")
    print(f"ctrl_uw = {ctl['ctrl_uw']:.4f}")
    print(f"ref_uw = {afe['ref_uw']:.4f}")
    print(f"total_uw = {total:.4f}")


if __name__ == "__main__":
    main()
