#!/usr/bin/env python3
"""model_trim: rows 5 and 6 on the model, for one corner and mismatch sample (a command bench).

    1. block runs at this corner and sample give the part (model/part.py);
    2. the trim procedure (trim/bq_trim.py) trims it once at T0 = 27 C and 1.8 V, reading
       4096-clock conversions of the model (noise on) and writing codes to it;
    3. residual_pct: |mu_eff(T0, 1.8 V, code) / mu_ideal(T0) - 1| in percent, the gain error
       left at the trim temperature (row 5; the tester's +-0.5 C is outside it), mu_eff the
       part's whole transfer from a noiseless conversion with the loop's residue taken out
       (chain, capacitor ratio, leak; model/part.py);
    4. error_max_c: the largest |f(count / N) - T| over -40, 0, 27, 65 and 105 C at 1.62, 1.8
       and 1.98 V, each a 4096-clock conversion with the trimmed code (row 6);
    5. noise_rms_c: the spread (rms) of f(count / N) over 16 conversions at T0 and 1.8 V that
       differ only in their noise draws (stretch row).
It also prints the error's parts, each the largest over temperature and supply (part_*_max_c):
the trim residual alone, the chain's own error at 1.8 V beyond it, the supply's, and the
modulator's (leak, comparator, reference, quantisation from reset, noise); they need not add
up to error_max_c, as their largest values fall at different points.
The noise is the model's estimate (model/sdm.py), drawn from a generator seeded by the corner
and sample. A part the trim refuses (its code would lie outside 0 .. 63) prints the error and
residual_pct at the code it had, so the row fails with a figure.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import part as mp  # noqa: E402
from trim.bq_trim import TrimError, trim  # noqa: E402

CORNER_SEED = {"tt": 1, "ss_cold": 2, "ff_hot": 3}
SUPPLIES = (1.62, 1.8, 1.98)
NOISE_RUNS = 16


def main():
    wd = os.environ.get("SIGNOFF_DIR")
    if not wd:
        sys.exit("model_trim: run through signoff (a command bench)")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    rng = np.random.default_rng([CORNER_SEED.get(corner, 9), seed])
    reading = mp.load_reading()
    n = int(reading["n"])
    p = mp.Part(float(os.environ["SIGNOFF_VDD"]), wd)
    mu_t0 = mp.mu_ideal(reading, mp.T0)
    # ---- the trim, once, at T0 and 1.8 V
    state = {"code": 32}

    def read():
        return p.count(mp.T0, 1.8, state["code"], n, rng)

    def write(code):
        state["code"] = code

    try:
        res = trim(read, write, mp.T0, 32, lambda t: mp.mu_ideal(reading, t),
                   reading["residue_centre"], n=n)
        code = res.code
        print(f"trim_code = {code}")
        print(f"trim_reads = {len(res.reads)}")
    except TrimError as e:
        print(f"model_trim: the trim refused this part: {e}")
        code = state["code"]
    residual = (p.mu_eff(mp.T0, 1.8, code) / mu_t0 - 1) * 100
    print(f"residual_pct = {abs(residual):.5f}")
    print(f"untrimmed_gain_pct = {(p.mu_eff(mp.T0, 1.8, 32) / mu_t0 - 1) * 100:.4f}")
    # ---- the error after trim over temperature and supply, and its parts:
    #   trimres: the gain error left at T0, alone:  f(mu_ideal(T) (1 + residual)) - T
    #   chain:   the chain's own error at 1.8 V (offsets, mirror drift, curvature, load)
    #            beyond the trim residual:         f(mu(T, 1.8 V)) - T - trimres
    #   supply:  the chain at 1.62 or 1.98 V against 1.8 V, as temperature
    #   mod:     the modulator (leak, comparator, reference, quantisation from reset, noise):
    #            f(count / N) - f(mu(T, V))
    worst = 0.0
    parts = {"trimres": 0.0, "chain": 0.0, "supply": 0.0, "mod": 0.0}
    for temp in (-40, 0, 27, 65, 105):
        mod = p.modulator(temp)
        vin = [p.vin_s(temp, v, code) for v in SUPPLIES]
        counts = mod.convert(vin, mp.VREF, n, rng)
        trimres = mp.read_temp(reading, mp.mu_ideal(reading, temp) * (1 + residual / 100)) - temp
        chain_nom = mp.read_temp(reading, p.mu(temp, 1.8, code)) - temp
        parts["trimres"] = max(parts["trimres"], abs(trimres))
        parts["chain"] = max(parts["chain"], abs(chain_nom - trimres))
        for v, c, vi in zip(SUPPLIES, counts, vin):
            err = mp.read_temp(reading, c / n) - temp
            chain_v = mp.read_temp(reading, vi / mp.VREF) - temp
            parts["supply"] = max(parts["supply"], abs(chain_v - chain_nom))
            parts["mod"] = max(parts["mod"], abs(err - chain_v))
            tag = f"{temp:+d}".replace("+", "p").replace("-", "m")
            print(f"err_{tag}_{int(round(v * 100))}_c = {err:.4f}")
            worst = max(worst, abs(err))
    print(f"error_max_c = {worst:.4f}")
    for k, v in parts.items():
        print(f"part_{k}_max_c = {v:.4f}")
    # ---- noise: conversions differing only in their noise draws
    mod = p.modulator(mp.T0)
    counts = mod.convert([p.vin_s(mp.T0, 1.8, code)] * NOISE_RUNS, mp.VREF, n, rng)
    temps = [mp.read_temp(reading, c / n) for c in counts]
    print(f"noise_rms_c = {float(np.std(temps)):.4f}")
    print(f"noise_sigma_uv = {mod.sigma_n * 1e6:.2f}")


if __name__ == "__main__":
    main()
