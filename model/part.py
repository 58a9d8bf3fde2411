"""One part as the model sees it: the block runs of one corner and mismatch sample, and the
modulator built from them.

    Vin_s(T, VDD, code) = Vin(T, VDD, code) * L(T)       the chain's output as sampled
    mu(T, VDD, code)    = Vin_s / Vref
    count               = the modulator's reset conversion of N clocks of Vin_s (sdm.py)

Vin comes from transients of bq_ptat, bq_dac and bq_s2d started by a supply ramp (blocks.chain),
L(T) from bq_s2d driving integrator 1's switched Cs1 (blocks.s2d_load), OTA1's gain at each
temperature, its noise and unity-gain frequency from blocks.ota1, the comparator's offset and
hysteresis from blocks.comparator, the capacitors from the bq_sdm netlist.
"""
import json
import os

import numpy as np

from model import blocks, sdm

# The bench reference (architecture, Corners, mismatch and benches): the board's Vref, its
# source impedance and pin capacitance, as the whole-circuit decks give them.
VREF = 0.85 * 10 / 14          # V, scaled with RL (benches' board file)
R_SRC = 1e3                    # ohm a pin
C_PIN = 5e-12                  # F a pin
T_PHASE = 0.95e-6              # s, P2 (500 kHz, non-overlapping)
MIM_F_PER_UM2 = 2e-15          # cap_mim_m3_1 area density (the kit's model, design review)
MIM_UNIT_UM2 = 3.385 * 3.385   # bq_sdm's unit capacitor
T0 = 27.0                      # trim temperature, C


class Part:
    def __init__(self, vdd_nom, workdir, temps_ota=(-40, 27, 105)):
        self.vdd_nom = vdd_nom
        self.workdir = workdir
        self.caps = blocks.capacitors()
        self.chain = blocks.chain(vdd_nom, workdir)
        self.load = blocks.s2d_load(list(blocks.TEMPS), workdir)
        self.ota = blocks.ota1(list(temps_ota), workdir)
        self.cmp = blocks.comparator(workdir)

    # ---- the chain
    def load_factor(self, temp):
        return float(np.interp(temp, self.load["temps"], self.load["factor"]))

    def vin_s(self, temp, vdd, code):
        return blocks.vin_at(self.chain, code, vdd, temp, self.workdir) * self.load_factor(temp)

    def mu(self, temp, vdd, code):
        return self.vin_s(temp, vdd, code) / VREF

    # ---- the modulator at a temperature
    def modulator(self, temp):
        c = {k: v * MIM_UNIT_UM2 * MIM_F_PER_UM2 for k, v in self.caps.items()}
        a1 = float(np.interp(temp, self.ota["temps"], self.ota["gain"]))
        fu = float(np.interp(temp, self.ota["temps"], self.ota["fu_hz"]))
        sig = sdm.noise_sigma(c["cs1"], c["cr1"], c["cf1"], temp, self.ota["noise_v_rthz"], fu)
        return sdm.Modulator(cs1=c["cs1"], cr1=c["cr1"], cf1=c["cf1"], cs2=c["cs2"],
                             cr2=c["cr2"], cf2=c["cf2"], a1=a1, vos_c=self.cmp["offset_v"],
                             hys_c=self.cmp["hysteresis_v"],
                             e_ref=sdm.ref_settling(c["cr1"], C_PIN, R_SRC, T_PHASE),
                             sigma_n=sig)

    def mu_eff(self, temp, vdd, code, n=4096):
        """The part's whole transfer as a continuous number: a noiseless reset conversion's
        count with integrator 1's residue taken out (the charge balance), over N. It carries
        the chain, the capacitor ratio Cs1/Cr1 and the loop's leak; the count itself would
        round it to a count."""
        mod = self.modulator(temp)
        cnt, x1_0, x1_n = mod.convert([self.vin_s(temp, vdd, code)], VREF, n, want_x1=True)
        vref_s = VREF * (1 - mod.e_ref)
        return float((cnt[0] + mod.cf1 * (x1_n[0] - x1_0[0]) / (mod.cr1 * vref_s)) / n)

    def count(self, temp, vdd, code, n, rng=None):
        return int(self.modulator(temp).convert([self.vin_s(temp, vdd, code)], VREF, n, rng)[0])

    def summary(self):
        return {"caps_units": self.caps, "chain": {"vin": {str(k): v for k, v in self.chain["vin"].items()},
                                                    "vin_temps": {str(k): v for k, v in self.chain["vin_temps"].items()},
                                                    "codes": {str(k): v for k, v in self.chain["codes"].items()}},
                "load": self.load, "ota1": self.ota, "comparator": self.cmp}


# ---------------------------------------------------------------------------------------------
# The reading function: a design constant (model/reading.json, written by model/fit_reading.py)

READING = os.path.join(os.path.dirname(os.path.abspath(__file__)), "reading.json")


def load_reading(path=READING):
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: the reading function is missing (make reading)")
    with open(path) as f:
        r = json.load(f)
    for key in ("f_coef", "mu_coef", "residue_centre", "n"):
        if key not in r:
            raise ValueError(f"{path}: no {key}")
    return r


def read_temp(reading, mu):
    """T = f(mu): the fixed polynomial every part is read with."""
    return float(np.polyval(reading["f_coef"], mu))


def mu_ideal(reading, temp):
    """The nominal part's mu at a temperature (the inverse of f, as its own fit)."""
    return float(np.polyval(reading["mu_coef"], temp))
