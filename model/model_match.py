#!/usr/bin/env python3
"""model_match: the model's 256-clock count against the whole circuit's (a command bench).

At this corner and temperature it runs
    1. the whole circuit: benches/conv256.sp (bq_afe with bq_ctrl through d_cosim, COUNT read
       at DONE), its figures from benches/conv_post.py;
    2. the model: block runs at the same corner and temperature (model/part.py), a reset
       conversion of 256 clocks at code 32 and the corner's supply, noise off (the circuit's
       transient has no noise either);
and prints count_diff = |model count - circuit count|, with balance_error from both:
    balance_error = count + (x1[N] - x1[0]) / (a1 Vref) - N mu
(the circuit's from conv_post, the model's from its own x1 and its own mu), so a difference
that the integer counts hide shows in the charge balance.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import part as mp  # noqa: E402
from model.blocks import inline_deck  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
N = 256
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def circuit(wd):
    body = inline_deck(os.path.join(ROOT, "benches", "conv256.sp"))
    title, rest = body.split("\n", 1)
    deck = (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{rest}")
    path = os.path.join(wd, "conv256.sp")
    with open(path, "w") as f:
        f.write(deck)
    proc = subprocess.run(["ngspice", "-b", path], cwd=wd, capture_output=True, text=True)
    with open(os.path.join(wd, "conv256.log"), "w") as f:
        f.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        sys.exit(f"model_match: the whole-circuit run exited {proc.returncode} (conv256.log)")
    post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "conv_post.py"),
                           os.path.join(wd, "conv.txt"), str(N), "--ctrl",
                           os.path.join(wd, "conv_ctrl.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    print(post.stdout.rstrip())
    if post.returncode != 0:
        sys.exit("model_match: conv_post failed on the whole-circuit run")
    figs = {}
    for line in post.stdout.splitlines():
        m = FIG.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    for key in ("count", "balance_error", "vin", "vref"):
        if key not in figs:
            sys.exit(f"model_match: the whole-circuit run gave no {key}")
    return figs


def main():
    wd = os.environ.get("SIGNOFF_DIR")
    if not wd:
        sys.exit("model_match: run through signoff (a command bench)")
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the model first: a minute, and it fails early if a block run fails
    blocks_dir = os.path.join(wd, "blocks")
    os.makedirs(blocks_dir, exist_ok=True)
    p = mp.Part(vdd, blocks_dir)
    mod = p.modulator(temp)
    vin = p.vin_s(temp, vdd, 32)
    count_m, x1_0, x1_n = mod.convert([vin], mp.VREF, N, want_x1=True)
    a1 = mod.cs1 / mod.cf1
    bal_m = float(count_m[0] + (x1_n[0] - x1_0[0]) / (a1 * mp.VREF) - N * vin / mp.VREF)
    print(f"model_count = {int(count_m[0])}")
    print(f"model_vin = {vin:.6f}")
    print(f"model_mu = {vin / mp.VREF:.6f}")
    print(f"model_balance_error = {bal_m:.4f}")
    c = circuit(wd)
    print(f"circuit_count = {int(c['count'])}")
    print(f"circuit_balance_error = {c['balance_error']:.4f}")
    print(f"vin_diff_pct = {(vin / c['vin'] - 1) * 100:.4f}")
    print(f"count_diff = {abs(int(count_m[0]) - int(c['count']))}")


if __name__ == "__main__":
    main()
