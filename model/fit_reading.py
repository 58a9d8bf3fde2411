#!/usr/bin/env python3
"""The reading function f and the trim's target constants, from the model at tt with nominal
devices (design review R19): a command bench (model_fit) run through signoff at tt without
mismatch; `make reading` copies its reading.json to model/reading.json, a generated file.

    f:        T = f(mu), a cubic fitted to the nominal part's mu(T) at code 32 and 1.8 V,
              -40 .. 105 C: the one fixed polynomial every part is read with
    mu_coef:  mu_ideal(T), a cubic fitted the other way round (the trim's target)
    residue:  the band of count - N mu of a reset conversion of N = 4096 clocks, over mu
              within +-0.3 % of mu_ideal(T0) (the confirming read's reach), and its centre,
              which the trim adds to N mu_ideal(T0) (design review R18)

Prints f's coefficients, the residue band and its centre, the fit's largest error, and
committed_err_c: the largest error of the committed model/reading.json against the part as
built now (a design change that moves the transfer without `make reading` shows here).
"""
import datetime
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import part as mp  # noqa: E402

N = 4096


def main():
    wd = os.environ.get("SIGNOFF_DIR")
    if not wd:
        sys.exit("fit_reading: run through signoff (a command bench)")
    if os.environ.get("SIGNOFF_SEED"):
        sys.exit("fit_reading: the reading function is taken without mismatch (samples 0)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    p = mp.Part(vdd, wd)
    temps = np.arange(-40, 105.5, 1.0)
    mu = np.array([p.mu(t, 1.8, 32) for t in temps])
    f_coef = np.polyfit(mu, temps, 3)
    mu_coef = np.polyfit(temps, mu, 3)
    fit_err = float(np.max(np.abs(np.polyval(f_coef, mu) - temps)))
    # residue band of the nominal loop at T0
    mod = p.modulator(mp.T0)
    mu0 = float(np.polyval(mu_coef, mp.T0))
    mus = mu0 * (1 + np.linspace(-3e-3, 3e-3, 601))
    counts = mod.convert(mus * mp.VREF, mp.VREF, N)
    res = counts - N * mus
    lo, hi = float(np.min(res)), float(np.max(res))
    out = {
        "generated_by": "model/fit_reading.py through `make reading` (signoff sim, bench "
                        "model_fit, corner tt, no mismatch); do not edit",
        "run": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, corner "
               f"{os.environ.get('SIGNOFF_CORNER')}, {vdd} V",
        "n": N, "t0_c": mp.T0, "vref_v": mp.VREF,
        "f_coef": list(map(float, f_coef)), "mu_coef": list(map(float, mu_coef)),
        "residue_band": [lo, hi], "residue_centre": 0.5 * (lo + hi),
        "fit_err_c": fit_err, "mu_t0": mu0,
    }
    with open(os.path.join(wd, "reading.json"), "w") as f:
        json.dump(out, f, indent=1)
    for k, c in enumerate(f_coef[::-1]):
        print(f"f_c{k} = {c:.9g}")
    print(f"mu_t0 = {mu0:.6f}")
    print(f"residue_lo = {lo:.4f}")
    print(f"residue_hi = {hi:.4f}")
    print(f"residue_centre = {0.5 * (lo + hi):.4f}")
    print(f"fit_err_c = {fit_err:.4f}")
    # the committed constants against the part as built now
    committed = mp.load_reading()
    cerr = float(np.max(np.abs([mp.read_temp(committed, m) - t for m, t in zip(mu, temps)])))
    print(f"committed_err_c = {cerr:.4f}")


if __name__ == "__main__":
    main()
