#!/usr/bin/env python3
"""The error budget's measured lines, from one sign-off run's model_trim runs.

    python3 doc/budget.py RUN_DIR "RUN" > budget.md

For each part of the error after trim that model_trim prints (part_*_max_c: the largest over
-40 .. 105 C and the three supplies of one part), the table gives the worst and the mean over
the corners and mismatch samples that ran, beside the architecture's budget for the terms it
gathers (architecture, Error budget after one-point trim). The parts are the model's split,
not the budget's lines one for one; each row says which budget lines it holds. A run folder
without model_trim runs ends the script non-zero.
"""
import glob
import os
import re
import sys

PARTS = [
    ("part_trimres_max_c", "trim residual: the gain error left at 27 C, alone",
     "trim residual (row 5) 0.68 K"),
    ("part_chain_max_c", "the chain at 1.8 V beyond it: PTAT and S2D offsets, mirror drift, "
     "curvature and mean offsets about f, the switched-Cs1 load's drift",
     "random terms 1.16 K (rss) + curvature 0.3 K + systematic offsets 0.2 K"),
    ("part_supply_max_c", "the chain at 1.62 or 1.98 V against 1.8 V", "supply drift 0.19 K"),
    ("part_mod_max_c", "the modulator: leak, comparator, reference, the reset count's "
     "quantisation, noise", "quantisation 0.11 K + leak drift 0.2 K + modulator offset 0.07 K"),
    ("error_max_c", "all together (row 6)", "2.84 K (row 6: 3 K)"),
]


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run_dir, run = sys.argv[1], sys.argv[2]
    logs = sorted(glob.glob(os.path.join(run_dir, "spec", "model_trim", "*", "command.log")))
    if not logs:
        sys.exit(f"budget: no model_trim runs in {run_dir}")
    vals = {k: [] for k, _, _ in PARTS}
    for path in logs:
        found = {}
        for line in open(path):
            m = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
            if m and m.group(1) in vals:
                found[m.group(1)] = abs(float(m.group(2)))
        if len(found) != len(vals):
            sys.exit(f"budget: {path} lacks {sorted(set(vals) - set(found))}")
        for k, v in found.items():
            vals[k].append(v)
    print(f"Run: {run}; {len(logs)} parts (model_trim's corners and mismatch samples).\n")
    print("| part of the error after trim | worst | mean | architecture's budget for it |")
    print("|---|---|---|---|")
    for k, what, budget in PARTS:
        v = vals[k]
        print(f"| {what} | {max(v):.2f} K | {sum(v) / len(v):.2f} K | {budget} |")
    print("\nThe parts' worst values fall at different temperatures, supplies and parts, so "
          "they do not add up to the total's.")


if __name__ == "__main__":
    main()
