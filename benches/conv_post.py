#!/usr/bin/env python3
"""Reads one conversion written by a conversion deck and prints its figures.

    python3 benches/conv_post.py FILE [N] [--temp] [--ctrl CTRLFILE]

FILE is the deck's wrdata output (in $SIGNOFF_DIR when run by signoff), with the columns
time, bs, loop_rst, p1, p2, vinp, vinn, vrefp, vrefn, vcm, x1p, x1n, x2p, x2n and, where the
deck writes it, chop (wrdata with wr_singlescale set). N is the count length (256).

The conversion, as bq_sdm defines it:
- LOOP_RST falls outside P2 (checked here); integration 0 is the first P2 after it, made
  with the latch's preset b = 0;
- decision k (k = 1 .. N) is taken on the rising edge of the k-th P1 after that P2 and
  steers integration k, the P2 that follows: it is read at that P2's rising edge and at its
  middle, and must be at a logic level (within 10 % of a rail) at both;
- count = the number of ones among the N decisions; with --ctrl (a deck that runs bq_ctrl
  through d_cosim and writes time, DONE, BUSY and COUNT as one number), count is bq_ctrl's
  COUNT read 20 ns after DONE's first rising edge, and the ones seen at the comparator
  (count_bits) must equal it, or count_error is left out (design review R9);
- vin = the mean of VINP - VINN at the instants the input samples of integrations 1 .. N
  are frozen (P1 falling); vin_mean_v is its time mean over the same window (design review
  R4: the two differ by the sampling dip);
- vref = the mean of VREFP - VREFN at the macro's pins at each P2 falling edge where the
  decision was 1 (the reference caps' sampling instant);
- count_error = |count - N vin / vref|;
- balance_error = count + (x1[N] - x1[0]) / (a1 vref) - N vin / vref, x1[k] the settled
  differential output of integrator 1 at the end of integration k (a1 = 0.25, bq_sdm): the
  charge balance with the loop's residue taken out, continuous where the count is an integer
  (design review R22);
- x1_side_v, x2_side_v: the largest settled excursion a side from VCM, read at the end of
  each integrating phase (P2 falling) over the conversion (design review R1, R15);
  x1_peak_v, x2_peak_v: the largest excursion of any waveform sample, spikes included;
- chop_missing (where the deck writes CHOP): the clocks, of the N + 1 P1 phases from
  integration 0's on, whose CHOP level (read at P1's middle) is off a logic level or equals
  the one before (design review R16);
- with --temp (a whole-circuit conversion at code 32): temp_read_c, the temperature that
  the untrimmed design constant reads from vin: Vin = 4 (RL/R1) (k/q) ln 64 T at code 32.
A figure is printed only when everything it needs was found. Missing or malformed data
(no file, wrong columns, no reset edge, too few decisions) ends the script non-zero; a bit
off a logic level or an input that still moves leaves count_error and balance_error out
(the row fails).
"""
import os
import sys

import numpy as np

COLS = ["bs", "loop_rst", "p1", "p2", "vinp", "vinn", "vrefp", "vrefn", "vcm",
        "x1p", "x1n", "x2p", "x2n"]
A1 = 0.25            # Cs1/Cf1 of bq_sdm
RL_R1 = 10 / 12      # bq_s2d RL segments over bq_ptat R1 segments
LN_N = np.log(64)    # bq_ptat Q2 : Q1 area ratio, 192 : 3 units
SETTLED = 20e-9      # read a settled value this long before P2 falls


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


def first_after(times, t0):
    later = times[times > t0]
    if not len(later):
        fail(f"no edge after t = {t0 * 1e6:.3f} us")
    return later[0]


def read_ctrl(path, half, t_rel, t_last):
    """bq_ctrl's COUNT at DONE: columns time, done, busy, count (wr_singlescale)."""
    if not os.path.exists(path):
        fail(f"no bq_ctrl output {path}")
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 4:
        fail(f"{path}: expected 4 columns (time, done, busy, count), found {raw.shape}")
    t, done, busy, cnt = raw.T
    rise = edges(t, done, half, rising=True)
    if len(rise) != 1:
        fail(f"DONE rose {len(rise)} times, expected once")
    if rise[0] < t_last:
        fail(f"DONE rose at {rise[0] * 1e6:.3f} us, before the last decision was used")
    t_read = rise[0] + 20e-9
    if t_read > t[-1]:
        fail("the run ends before COUNT can be read after DONE")
    value = float(np.interp(t_read, t, cnt))
    if abs(value - round(value)) > 1e-6:
        fail(f"COUNT at DONE is {value}, not a whole number")
    # BUSY high over the whole conversion, from the loop reset's release to DONE
    win = (t > t_rel) & (t < rise[0] - 5e-9)
    busy_ok = bool(np.all(busy[win] > half))
    return int(round(value)), busy_ok


def main():
    if len(sys.argv) < 2:
        fail("usage: conv_post.py FILE [N] [--temp]")
    path = sys.argv[1]
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    argv = sys.argv[2:]
    ctrl_path = None
    if "--ctrl" in argv:
        i = argv.index("--ctrl")
        if i + 1 >= len(argv):
            fail("--ctrl needs a file")
        ctrl_path = argv[i + 1]
        del argv[i:i + 2]
        if not os.path.isabs(ctrl_path) and "SIGNOFF_DIR" in os.environ:
            ctrl_path = os.path.join(os.environ["SIGNOFF_DIR"], ctrl_path)
    args = [a for a in argv if not a.startswith("--")]
    n = int(args[0]) if args else 256
    want_temp = "--temp" in sys.argv[2:]
    if not os.path.exists(path):
        fail(f"no simulation output {path}")
    raw = np.loadtxt(path)
    cols = COLS + ["chop"] if raw.ndim == 2 and raw.shape[1] == 2 + len(COLS) else COLS
    if raw.ndim != 2 or raw.shape[1] != 1 + len(cols):
        fail(f"{path}: expected {1 + len(COLS)} or {2 + len(COLS)} columns, found {raw.shape}")
    t = raw[:, 0]
    d = {c: raw[:, k + 1] for k, c in enumerate(cols)}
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
    # integration k (k = 0 .. N): its P2 rising and falling edges
    int_r = np.array([first_p2] + [first_after(p2r, td) for td in dec])
    int_f = np.array([first_after(p2f, tr) for tr in int_r])
    bits = []
    bad = 0
    for use, end in zip(int_r[1:], int_f[1:]):
        vals = [np.interp(x, t, d["bs"]) for x in (use, 0.5 * (use + end))]
        lo = all(v < 0.1 * vdd for v in vals)
        hi = all(v > 0.9 * vdd for v in vals)
        if not (lo or hi):
            bad += 1
        bits.append(1 if hi else 0)
    print(f"bad_bits = {bad}")
    # input samples of integrations 1 .. N: frozen at the P1 falling edge after each decision
    samp = np.array([first_after(p1f, td) for td in dec])
    vin_s = np.interp(samp, t, d["vinp"] - d["vinn"])
    vin = float(np.mean(vin_s))
    win = (t >= samp[0]) & (t <= samp[-1])
    vin_mean = float(np.trapezoid((d["vinp"] - d["vinn"])[win], t[win]) / (t[win][-1] - t[win][0]))
    # reference at the P2 falling edges of integrations whose decision was 1
    refs = [np.interp(tf, t, d["vrefp"] - d["vrefn"]) for tf, b in zip(int_f[1:], bits) if b]
    if not refs:
        fail("no decision was 1: no reference sample")
    vref = float(np.mean(refs))
    # settling of the input over the conversion (the PTAT must have settled before it)
    k = max(8, n // 8)
    drift = 100 * abs(np.mean(vin_s[-k:]) - np.mean(vin_s[:k])) / abs(vin)
    print(f"vin_drift_pct = {drift:.4f}")
    # integrator outputs: settled at the end of each integrating phase, and every sample
    t_set = int_f - SETTLED
    conv = (t >= rel) & (t <= int_f[-1])
    for name in ("x1", "x2"):
        p, m = d[name + "p"], d[name + "n"]
        side = max(np.max(np.abs(np.interp(t_set, t, p) - np.interp(t_set, t, d["vcm"]))),
                   np.max(np.abs(np.interp(t_set, t, m) - np.interp(t_set, t, d["vcm"]))))
        peak = max(np.max(np.abs(p[conv] - d["vcm"][conv])), np.max(np.abs(m[conv] - d["vcm"][conv])))
        print(f"{name}_side_v = {side:.4f}")
        print(f"{name}_peak_v = {peak:.4f}")
    x1 = np.interp(t_set[[0, -1]], t, d["x1p"] - d["x1n"])
    if "chop" in d:
        # CHOP at the middle of the P1 of integration 0's sample and of each decision
        p1_mid = [0.5 * (r + first_after(p1f, r)) for r in [p1r[p1r < first_p2][-1]] + list(dec)]
        lv = np.interp(p1_mid, t, d["chop"])
        state = np.where(lv > 0.9 * vdd, 1, np.where(lv < 0.1 * vdd, 0, -1))
        missing = int(np.sum(state[1:] < 0) + np.sum((state[1:] >= 0) & (state[1:] == state[:-1])))
        print(f"chop_missing = {missing}")
    count = int(sum(bits))
    ctrl_ok = True
    if ctrl_path is not None:
        count_bits = count
        count, busy_ok = read_ctrl(ctrl_path, half, rel, int_r[-1])
        print(f"count_bits = {count_bits}")
        if count != count_bits:
            ctrl_ok = False
            print(f"conv_post: bq_ctrl's COUNT {count} differs from the {count_bits} ones at the comparator")
        if not busy_ok:
            ctrl_ok = False
            print("conv_post: BUSY was not high from the loop reset's release to DONE")
    print(f"count = {count}")
    print(f"vin = {vin:.6f}")
    print(f"vin_mean_v = {vin_mean:.6f}")
    print(f"vref = {vref:.6f}")
    print(f"mu = {vin / vref:.6f}")
    if want_temp:
        k_q = 1.380649e-23 / 1.602176634e-19
        t_read = vin / (4 * RL_R1 * k_q * LN_N) - 273.15
        print(f"temp_read_c = {t_read:.3f}")
    # a circuit that fails these prints its other figures but no count_error (the row
    # then has no value and fails); the run itself is sound, so the exit code stays 0
    if not ctrl_ok:
        print("conv_post: the conversion control disagrees with the loop: no count_error")
    elif bad:
        print(f"conv_post: {bad} decisions were not at a logic level: no count_error")
    elif drift > 0.1:
        print(f"conv_post: the input moved {drift:.3f} % over the conversion: the PTAT had not settled; no count_error")
    else:
        print(f"count_error = {abs(count - n * vin / vref):.4f}")
        print(f"balance_error = {count + (x1[1] - x1[0]) / (A1 * vref) - n * vin / vref:.4f}")


if __name__ == "__main__":
    main()
