#!/usr/bin/env python3
"""The datasheet's curves, from one sign-off run's folder.

    python3 doc/plot_datasheet.py RUN_DIR "RUN"

RUN_DIR is the folder of a `signoff run signoff/bisque.toml` (build/signoff/bisque); RUN names
the run on each plot (command, date). Writes, in doc/:
    error_after_trim.png  the model's error after trim, f(count/N) - T, against temperature,
                          for every corner, mismatch sample and supply that model_trim ran
                          (row 6), read from each run's command.log
    count_vs_temp.png     the whole circuit's 256-clock count against temperature at each
                          corner (conv256, COUNT from bq_ctrl, read from each run's post.log), with the reading function's
                          N mu_ideal(T) (model/reading.json)
A run folder without these runs ends the script non-zero.
"""
import glob
import json
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ERR = re.compile(r"^err_([mp])(\d+)_(\d+)_c = ([-+0-9.eE]+)$")
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
MARKERS = {162: "v", 180: "o", 198: "^"}


def figures(path):
    out = {}
    for line in open(path):
        m = FIG.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def error_plot(run_dir, run):
    logs = sorted(glob.glob(os.path.join(run_dir, "spec", "model_trim", "*", "command.log")))
    if not logs:
        sys.exit(f"plot_datasheet: no model_trim runs in {run_dir}")
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    seen = set()
    worst = 0.0
    for path in logs:
        corner = os.path.basename(os.path.dirname(path)).split("_sample")[0]
        pts = []
        for line in open(path):
            m = ERR.match(line.strip())
            if m:
                t = (-1 if m.group(1) == "m" else 1) * int(m.group(2))
                pts.append((t, int(m.group(3)), float(m.group(4))))
        if not pts:
            sys.exit(f"plot_datasheet: {path} has no errors after trim")
        for supply in sorted({p[1] for p in pts}):
            tt = [p[0] for p in pts if p[1] == supply]
            ee = [p[2] for p in pts if p[1] == supply]
            worst = max(worst, max(abs(e) for e in ee))
            label = f"{corner}, {supply / 100:.2f} V" if (corner, supply) not in seen else None
            seen.add((corner, supply))
            ax.plot(tt, ee, marker=MARKERS.get(supply, "o"), ms=3, lw=0.6, alpha=0.6,
                    color=COLOURS.get(corner, "k"), label=label)
    ax.axhline(3, color="k", lw=0.8, ls="--")
    ax.axhline(-3, color="k", lw=0.8, ls="--")
    ax.set_xlabel("die temperature (C)")
    ax.set_ylabel("error after trim (C)")
    ax.set_title(f"model, 4096 clocks, trimmed at 27 C, 1.8 V: {len(logs)} parts, worst {worst:.2f} C",
                 fontsize=9)
    ax.legend(fontsize=6, ncol=3, loc="lower center")
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, run, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(os.path.join(ROOT, "doc", "error_after_trim.png"))
    return worst


def count_plot(run_dir, run):
    logs = sorted(glob.glob(os.path.join(run_dir, "spec", "conv256", "*", "post.log")))
    pts = []
    for path in logs:
        where = os.path.basename(os.path.dirname(path))
        if "sample" in where:
            continue
        f = figures(path)
        if "count" not in f:
            continue
        corner = where.split("_temp")[0]
        m = re.search(r"temp_(-?[0-9.]+)", where)
        temp = float(m.group(1)) if m else 27.0
        pts.append((corner, temp, f["count"]))
    if not pts:
        sys.exit(f"plot_datasheet: no conv256 counts in {run_dir}")
    with open(os.path.join(ROOT, "model", "reading.json")) as fh:
        reading = json.load(fh)
    t = np.linspace(-40, 105, 146)
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.plot(t, 256 * np.polyval(reading["mu_coef"], t), color="0.5", lw=1,
            label="256 mu_ideal(T), reading function")
    for corner in COLOURS:
        c = [(p[1], p[2]) for p in pts if p[0] == corner]
        if c:
            ax.plot([x[0] for x in c], [x[1] for x in c], "o", color=COLOURS[corner],
                    label=f"whole circuit, {corner}")
    ax.set_xlabel("die temperature (C)")
    ax.set_ylabel("COUNT, 256 clocks, code 32")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, run, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(os.path.join(ROOT, "doc", "count_vs_temp.png"))


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run_dir, run = sys.argv[1], sys.argv[2]
    worst = error_plot(run_dir, run)
    count_plot(run_dir, run)
    print(f"error_after_trim.png: worst {worst:.3f} C; count_vs_temp.png written")


if __name__ == "__main__":
    main()
