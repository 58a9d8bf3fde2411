#!/usr/bin/env python3
"""Plots a whole-circuit conversion written by benches/conv256.sp (its conv256.txt).

    python3 doc/plot_conv.py RUN_DIR/conv256.txt doc/conv256_tt.png "TITLE"

Top: the integrator outputs' differential voltages x1 and x2 over the first 40 clocks
after the loop reset; bottom: the bit stream. Needs matplotlib (not used by the tests).
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLS = ["bs", "loop_rst", "p1", "p2", "vinp", "vinn", "vrefp", "vrefn", "vcm",
        "x1p", "x1n", "x2p", "x2n"]


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    src, out, title = sys.argv[1:]
    raw = np.loadtxt(src)
    t = raw[:, 0]
    d = {c: raw[:, k + 1] for k, c in enumerate(COLS)}
    rel = t[np.nonzero(d["loop_rst"] < d["loop_rst"].max() / 2)[0][0]]
    win = (t > rel - 4e-6) & (t < rel + 80e-6)
    tt = (t[win] - rel) * 1e6
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 4), sharex=True,
                               gridspec_kw={"height_ratios": [3, 1]})
    a.plot(tt, (d["x1p"] - d["x1n"])[win], label="x1 (OTA1 out, differential)")
    a.plot(tt, (d["x2p"] - d["x2n"])[win], label="x2 (OTA2 out, differential)")
    a.set_ylabel("V")
    a.legend(loc="upper right", fontsize=8)
    a.grid(alpha=0.3)
    a.set_title(title, fontsize=9)
    b.plot(tt, d["bs"][win], color="k", lw=0.8)
    b.set_ylabel("BS (V)")
    b.set_xlabel("time after LOOP_RST falls (us)")
    b.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
