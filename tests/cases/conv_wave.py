"""Synthetic whole-conversion waveforms for the conversion post-processor's tests.

Writes the columns that benches/conv256.sp writes (time, bs, loop_rst, p1, p2, vinp,
vinn, vrefp, vrefn, vcm, x1p, x1n, x2p, x2n) for an ideal second-order loop, so that each
test knows the count that the file holds. Options plant one fault at a time.
"""
import numpy as np

VDD = 1.8
T = 2e-6


def ideal_bits(mu, n):
    """Bits of the ideal reset loop (bq_sdm's equations), first integration with b = 0."""
    x1 = x2 = 0.0
    b = 0
    bits = []
    for k in range(n + 1):
        if k:
            b = 1 if x2 > 0 else 0
            bits.append(b)
        x2 += 0.5 * x1 - 0.125 * (2 * b - 1)
        x1 += 0.25 * (mu - b)
    return bits


def write(path, mu=0.6, n=256, vref=0.85, mid_bit=None, rst_in_p2=False, step=10e-9):
    bits = ideal_bits(mu, n)
    t_rel = 21.0e-6 if not rst_in_p2 else 22.0e-6
    t = np.arange(0, t_rel + (n + 3) * T, step)
    ph = np.mod(t - 0.5e-6, T)
    p1 = np.where((ph > 0.05e-6) & (ph < 0.95e-6), VDD, 0.0)
    p2 = np.where((ph > 1.05e-6) & (ph < 1.95e-6), VDD, 0.0)
    rst = np.where(t < t_rel, VDD, 0.0)
    # decision k is made at the k-th P1 rising edge after the first P2 after t_rel
    p2_rise = 0.5e-6 + 1.05e-6 + T * np.arange(0, 400)
    first_p2 = p2_rise[p2_rise > t_rel][0]
    dec = first_p2 + (0.55e-6 - 1.05e-6) + T * np.arange(1, n + 1)
    bs = np.zeros_like(t)
    for k, td in enumerate(dec):
        bs[t >= td] = VDD * bits[k]
        if mid_bit is not None and k == mid_bit:
            bs[(t >= td) & (t < td + T)] = VDD / 2
    vin = mu * vref
    cols = [bs, rst, p1, p2, 0.8 + vin / 2 + 0 * t, 0.8 - vin / 2 + 0 * t,
            0.8 + vref / 2 + 0 * t, 0.8 - vref / 2 + 0 * t, 0.8 + 0 * t,
            0.9 + 0 * t, 0.7 + 0 * t, 0.85 + 0 * t, 0.75 + 0 * t]
    np.savetxt(path, np.column_stack([t] + cols), fmt="%.9e")
    return sum(bits), n * mu
