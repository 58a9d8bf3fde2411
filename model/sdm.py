"""The modulator of bisque-sense as difference equations, each error its own term.

Boser-Wooley, both integrators delaying, single bit (architecture, Modulator):

    x1[k+1] = p1 x1[k] + (Cs1 u[k] - Cr1 b[k] Vref_s) / D1          integrator 1, OTA1 gain A1
    x2[k+1] = x2[k] + (Cs2 x1[k] - Cr2 (2 b[k] - 1) Vref_s) / Cf2    integrator 2 (OTA2 ideal)
    b[k+1]  = x2[k+1] > Vos_c - (H_c / 2) (2 b[k] - 1)                comparator, offset, hysteresis

with the finite-gain integrator (charge kept on Cf1 and the input caps at the summing node,
whose voltage is -x1 / A1):

    D1 = Cf1 (1 + 1/A1) + (Cs1 + Cr1) / A1,   p1 = Cf1 (1 + 1/A1) / D1   (the leak, 1 - p1)

and the terms:

    u[k]     = Vin_s + n[k]       Vin_s: the sampled input, the S2D's DC output times its
                                  switched-Cs1 load factor (design review R4); n[k]: noise
    Vref_s   = Vref (1 - e_ref)   e_ref = Cr1 / (Cr1 + Cpin) exp(-t_phase / (Rsrc (Cpin + Cr1))),
                                  the charge the reference caps draw from the pin, not yet
                                  restored through the source impedance at the end of P2
    n[k]     ~ N(0, sigma_n)      sigma_n^2 = 2 k T / Cs1 + 2 k T / Cr1 (sampling, kT/C) +
                                  (S_ota (Cs1 + Cr1 + Cf1) / Cs1)^2 (pi / 2) beta fu
                                  (OTA1's white input-referred density S_ota from .noise,
                                  its closed-loop noise bandwidth from the unity-gain
                                  frequency fu and the feedback factor beta) -- an estimate,
                                  drawn per sample from a seeded generator

LOOP_RST clears x1 and x2 and presets b = 0; integration 0 uses the preset, decision k
(k = 1 .. N) follows integration k - 1 and steers integration k; the count is the sum of the
N decisions. Integrator 2's leak (OTA2's gain) is left out: integrator 1's gain divides its
input-referred error (project row ota2_dc_gain). Capacitor ratios are the netlist's unit
counts: mismatch between units is not in the model.
"""
from dataclasses import dataclass, field

import numpy as np

K_B = 1.380649e-23


@dataclass
class Modulator:
    cs1: float
    cr1: float
    cf1: float
    cs2: float
    cr2: float
    cf2: float
    a1: float = float("inf")        # OTA1 DC gain at the conversion's temperature
    vos_c: float = 0.0              # comparator offset, V at x2
    hys_c: float = 0.0              # comparator hysteresis, V
    e_ref: float = 0.0              # reference not restored at the end of P2, fraction
    sigma_n: float = 0.0            # noise per sample at the input, V rms
    counts: dict = field(default_factory=dict)

    def leak(self):
        """p1 and 1/D1 of integrator 1 with OTA1's finite gain."""
        if np.isinf(self.a1):
            return 1.0, 1.0 / self.cf1
        d1 = self.cf1 * (1 + 1 / self.a1) + (self.cs1 + self.cr1) / self.a1
        return self.cf1 * (1 + 1 / self.a1) / d1, 1.0 / d1

    def convert(self, vin, vref, n, rng=None, want_x1=False):
        """Counts of reset conversions of n clocks, one for each entry of vin (volts).

        Returns the counts (and x1 after integration 0 and after integration n, for the
        charge balance, if want_x1)."""
        vin = np.atleast_1d(np.asarray(vin, float))
        m = len(vin)
        p1, g1 = self.leak()
        vref_s = vref * (1 - self.e_ref)
        x1 = np.zeros(m)
        x2 = np.zeros(m)
        b = np.zeros(m)
        count = np.zeros(m, dtype=int)
        x1_0 = None
        for k in range(n + 1):
            u = vin if (rng is None or self.sigma_n == 0) else vin + rng.normal(0, self.sigma_n, m)
            x1_new = p1 * x1 + g1 * (self.cs1 * u - self.cr1 * b * vref_s)
            x2 = x2 + (self.cs2 * x1 - self.cr2 * (2 * b - 1) * vref_s) / self.cf2
            x1 = x1_new
            if k == 0:
                x1_0 = x1.copy()
            if k == n:
                break
            thr = self.vos_c - 0.5 * self.hys_c * (2 * b - 1)
            b = (x2 > thr).astype(float)
            count += b.astype(int)
        if want_x1:
            return count, x1_0, x1
        return count


def noise_sigma(cs1, cr1, cf1, temp_c, s_ota, fu):
    """Input-referred noise per sample (an estimate, see the module text)."""
    kt = K_B * (temp_c + 273.15)
    beta = cf1 / (cf1 + cs1 + cr1)
    ota = s_ota * (cs1 + cr1 + cf1) / cs1
    return float(np.sqrt(2 * kt / cs1 + 2 * kt / cr1 + ota ** 2 * (np.pi / 2) * beta * fu))


def ref_settling(cr1, c_pin, r_src, t_phase):
    """Fraction of Vref not restored at the reference caps' sampling instant."""
    return cr1 / (cr1 + c_pin) * np.exp(-t_phase / (r_src * (c_pin + cr1)))
