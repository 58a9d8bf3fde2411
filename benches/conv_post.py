#!/usr/bin/env python3
"""Reads one whole-circuit conversion written by a conversion deck and prints its figures.

    python3 benches/conv_post.py FILE [N] [--temp]

FILE is the deck's wrdata output (in $SIGNOFF_DIR when run by signoff), with the columns
time, bs, loop_rst, p1, p2, vinp, vinn, vrefp, vrefn, vcm, x1p, x1n, x2p, x2n
(wrdata with wr_singlescale set). N is the count length (256).

The conversion, as bq_sdm defines it:
- LOOP_RST falls outside P2 (it is checked here); the first integration is the first P2
  after it, made with the latch's preset b = 0;
- decision k (k = 1 .. N) is taken on the rising edge of the k-th P1 after that P2, and
  steers the reference in the P2 that follows: it is read at that P2's rising edge and
  at its middle, and must be at a logic level (within 10 % of a rail) at both;
- count = the number of ones among the N decisions;
- vin = the mean of VINP - VINN at the instants each input sample is frozen (P1 falling)
  for the N integrations that the decisions follow; vin_mean_v is its time mean over the
  same window (design review R4: the two differ by the sampling dip);
- vref = the mean of VREFP - VREFN at the macro's pins at each P2 falling edge where the
  decision was 1 (the reference caps' sampling instant);
- count_error = |count - N vin / vref|;
- x1_side_v, x2_side_v: the largest excursion of any integrator output from VCM over the
  conversion (design review R1, against 0.2 V a side);
- with --temp (a whole-circuit conversion at code 32): temp_read_c, the temperature that
  the untrimmed design constant reads from mu: Vin = 4 (RL/R1) (k/q) ln 8 T with
  RL/R1 = 14/6 (bq_s2d's 14 segments over bq_ptat's 6 of the same res_high_po), so
  T = mu Vref / (4 (14/6) (k/q) ln 8).
A figure is printed only when everything it needs was found. Missing or malformed data
(no file, wrong columns, no reset edge, too few decisions) ends the script non-zero; a bit
off a logic level or an input that still moves leaves count_error out (the row fails).
"""
import os
import sys

import numpy as np

COLS = ["bs", "loop_rst", "p1", "p2", "vinp", "vinn", "vrefp", "vrefn", "vcm",
        "x1p", "x1n", "x2p", "x2n"]


def fail(msg):
    print(f"conv_post: {msg}")
    sys.exit(1)


def edges(t, v, level, rising):
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1]] if rising else idx[~above[idx + 1]]
    # linear interpolation of the crossing
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def main():
    if len(sys.argv) < 2:
        fail("usage: conv_post.py FILE [N]")
    path = sys.argv[1]
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    args = [a for a in sys.argv[2:] if not a.startswith("--")]
    n = int(args[0]) if args else 256
    want_temp = "--temp" in sys.argv[2:]
    if not os.path.exists(path):
        fail(f"no simulation output {path}")
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 1 + len(COLS):
        fail(f"{path}: expected {1 + len(COLS)} columns, found {raw.shape}")
    t = raw[:, 0]
    d = {c: raw[:, k + 1] for k, c in enumerate(COLS)}
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    half = vdd / 2

    rel = edges(t, d["loop_rst"], half, rising=False)
    if len(rel) != 1:
        fail(f"LOOP_RST falls {len(rel)} times, expected once")
    rel = rel[0]
    p1r = edges(t, d["p1"], half, True)
    p1f = edges(t, d["p1"], half, False)
    p2r = edges(t, d["p2"], half, True)
    p2f = edges(t, d["p2"], half, False)
    if np.interp(rel, t, d["p2"]) > half:
        fail("LOOP_RST fell during P2")
    first_p2 = p2r[p2r > rel]
    if not len(first_p2):
        fail("no P2 after LOOP_RST")
    first_p2 = first_p2[0]
    dec = p1r[p1r > first_p2][:n]
    if len(dec) < n:
        fail(f"only {len(dec)} decisions after the first integration, {n} needed")
    bits = []
    bad = 0
    for td in dec:
        use = p2r[p2r > td][0] if np.any(p2r > td) else None
        end = p2f[p2f > td][0] if np.any(p2f > td) else None
        if use is None or end is None:
            fail("the last decision has no P2 after it")
        vals = [np.interp(x, t, d["bs"]) for x in (use, 0.5 * (use + end))]
        lo = all(v < 0.1 * vdd for v in vals)
        hi = all(v > 0.9 * vdd for v in vals)
        if not (lo or hi):
            bad += 1
        bits.append(1 if hi else 0)
    print(f"bad_bits = {bad}")
    # input samples frozen at P1 falling: the first integration's sample and the next N-1
    samp = p1f[p1f < first_p2][-1:]
    samp = np.concatenate([samp, p1f[(p1f > first_p2) & (p1f < dec[-1])]])[:n]
    if len(samp) < n:
        fail(f"only {len(samp)} input samples found")
    vin_s = np.interp(samp, t, d["vinp"] - d["vinn"])
    vin = float(np.mean(vin_s))
    win = (t >= samp[0]) & (t <= dec[-1])
    vin_mean = float(np.trapezoid((d["vinp"] - d["vinn"])[win], t[win]) / (t[win][-1] - t[win][0]))
    # reference at P2 falling edges that follow a 1 decision
    refs = []
    for td, b in zip(dec, bits):
        if b:
            refs.append(np.interp(p2f[p2f > td][0], t, d["vrefp"] - d["vrefn"]))
    if not refs:
        fail("no decision was 1: no reference sample")
    vref = float(np.mean(refs))
    # settling of the input over the conversion (the PTAT must have settled before it)
    k = max(8, n // 8)
    drift = 100 * abs(np.mean(vin_s[-k:]) - np.mean(vin_s[:k])) / abs(vin)
    print(f"vin_drift_pct = {drift:.4f}")
    conv = (t >= rel) & (t <= dec[-1])
    x1 = max(np.max(np.abs(d["x1p"][conv] - d["vcm"][conv])), np.max(np.abs(d["x1n"][conv] - d["vcm"][conv])))
    x2 = max(np.max(np.abs(d["x2p"][conv] - d["vcm"][conv])), np.max(np.abs(d["x2n"][conv] - d["vcm"][conv])))
    print(f"x1_side_v = {x1:.4f}")
    print(f"x2_side_v = {x2:.4f}")
    count = int(sum(bits))
    print(f"count = {count}")
    print(f"vin = {vin:.6f}")
    print(f"vin_mean_v = {vin_mean:.6f}")
    print(f"vref = {vref:.6f}")
    print(f"mu = {vin / vref:.6f}")
    if want_temp:
        k_q = 1.380649e-23 / 1.602176634e-19
        t_read = (vin / vref) * 0.85 / (4 * (14 / 6) * k_q * np.log(8)) - 273.15
        print(f"temp_read_c = {t_read:.3f}")
    # a circuit that fails these prints its other figures but no count_error (the row
    # then has no value and fails); the run itself is sound, so the exit code stays 0
    if bad:
        print(f"conv_post: {bad} decisions were not at a logic level: no count_error")
    elif drift > 0.1:
        print(f"conv_post: the input moved {drift:.3f} % over the conversion: the PTAT had not settled; no count_error")
    else:
        print(f"count_error = {abs(count - n * vin / vref):.4f}")


if __name__ == "__main__":
    main()
