#!/usr/bin/env python3
"""Writes the README's table of results from a sign-off run.

    python3 doc/results.py RUN_DIR "RUN" [--basis] > table.md

RUN_DIR is a run's folder (build/signoff/bisque after `signoff run signoff/bisque.toml`);
RUN names the run in the table (command, machine, date). For each [[spec]] row of the
configuration (the locked rows first, then the project's), it reads the values the run
recorded (RUN_DIR/spec/values.csv), takes the worst against the row's bound, and gives the
state: met, missed, or pending (the row stands in signoff/pending), or not measured. Rows
with no bound (reported figures) show their value and "reported". With --basis (the
datasheet's table) a column says what each figure was simulated on.
"""
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def rows():
    with open(os.path.join(ROOT, "signoff", "bisque.toml"), "rb") as f:
        top = tomllib.load(f)
    out = []
    for inc in top["include"]:
        with open(os.path.join(ROOT, inc), "rb") as f:
            out += tomllib.load(f).get("spec", [])
    return out


BASIS = {
    "model_trim": "model from block runs",
    "model_fit": "model from block runs",
    "model_match": "whole circuit and model",
    "conv256": "transistors, OTA1 extracted, bq_ctrl in Icarus",
    "conv_ramp": "transistors, OTA1 extracted, bq_ctrl in Icarus",
    "power": "transistors, OTA1 extracted, bq_ctrl's routed netlist (cells, no wires)",
    "sdm_swing": "transistors, OTA1 extracted",
    "mod_offset": "transistors, OTA1 extracted",
    "ota1_loop": "OTA1 extracted",
    "ota1_dc": "OTA1 extracted",
    "ctrl_test": "logic (Icarus)",
    "ctrl_flow": "routed (OpenROAD, OpenSTA)",
}


def basis(spec):
    return BASIS.get(spec["figure"].split(".")[0], "schematic")


def pending():
    keys = set()
    with open(os.path.join(ROOT, "signoff", "pending")) as f:
        for line in f:
            if line.strip() and not line.startswith("#"):
                keys.add(line.split()[0])
    return keys


def worst(spec, vals):
    lo, hi = spec.get("min"), spec.get("max")
    if hi is not None and lo is None:
        return max(vals, key=lambda v: v[1])
    if lo is not None and hi is None:
        return min(vals, key=lambda v: v[1])
    if lo is not None and hi is not None:
        return max(vals, key=lambda v: max(v[1] - hi, lo - v[1]))
    return max(vals, key=lambda v: abs(v[1]))


def main():
    args = [a for a in sys.argv[1:] if a != "--basis"]
    with_basis = "--basis" in sys.argv[1:]
    if len(args) != 2:
        sys.exit(__doc__)
    run_dir, run = args
    path = os.path.join(run_dir, "spec", "values.csv")
    if not os.path.exists(path):
        sys.exit(f"no {path}: run the sign-off first")
    values = {}
    with open(path) as f:
        for r in csv.DictReader(f):
            values.setdefault(r["row"], []).append((r["where"], float(r["value"]), r["unit"]))
    pend = pending()
    print(f"Run: {run}. Values are the worst over the row's points.\n")
    extra = " basis |" if with_basis else ""
    print("| row | specification | limit | value | where | state |" + extra)
    print("|---|---|---|---|---|---|" + ("---|" if with_basis else ""))
    for s in rows():
        name = s["name"]
        unit = s.get("unit", "")
        lim = []
        if "min" in s:
            lim.append(f"≥ {s['min']:g}")
        if "max" in s:
            lim.append(f"≤ {s['max']:g}")
        limit = (" and ".join(lim) + f" {unit}") if lim else "reported"
        about = s.get("about", "").replace("|", "\\|")
        vals = values.get(name, [])
        listed = f"bisque:spec:{name}" in pend
        if not vals:
            state = "pending (not measured)" if listed else "not measured"
            print(f"| {name} | {about} | {limit} | | | {state} |" + (f" {basis(s)} |" if with_basis else ""))
            continue
        where, v, _ = worst(s, vals)
        ok = all((("min" not in s) or x >= s["min"]) and (("max" not in s) or x <= s["max"])
                 for _, x, _ in vals)
        if not lim:
            state = "reported"
        elif s.get("stretch"):
            state = "stretch, met" if ok else "stretch, missed"
        elif ok:
            state = "met"
        else:
            state = "missed, pending" if listed else "missed"
        print(f"| {name} | {about} | {limit} | {v:.4g} {unit} | {where} | {state} |"
              + (f" {basis(s)} |" if with_basis else ""))


if __name__ == "__main__":
    main()
