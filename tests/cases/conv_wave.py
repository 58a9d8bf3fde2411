"""Synthetic whole-conversion waveforms for the conversion post-processor's tests.

Writes the columns that benches/conv256.sp writes (time, bs, loop_rst, p1, p2, vinp,
vinn, vrefp, vrefn, vcm, x1p, x1n, x2p, x2n, and chop unless chop=False) for an ideal
second-order loop, so that each test knows the count that the file holds. The integrator
outputs step at each P2's rising edge to the ideal loop's values. Options plant one fault
or one feature at a time.
"""
import numpy as np

VDD = 1.8
T = 2e-6
VCM = 0.8


def ideal_loop(mu, n):
    """Bits and integrator states of the ideal reset loop (bq_sdm's equations), in units of
    Vref. Integration 0 uses the preset b = 0; integration k uses decision k = bits[k - 1].
    Returns bits and x1, x2 after each integration 0 .. n."""
    x1 = x2 = 0.0
    b = 0
    bits, x1s, x2s = [], [], []
    for k in range(n + 1):
        if k:
            b = 1 if x2 > 0 else 0
            bits.append(b)
        x2 += 0.5 * x1 - 0.125 * (2 * b - 1)
        x1 += 0.25 * (mu - b)
        x1s.append(x1)
        x2s.append(x2)
    return bits, np.array(x1s), np.array(x2s)


def ideal_bits(mu, n):
    return ideal_loop(mu, n)[0]


def write(path, mu=0.6, n=256, vref=0.85, mid_bit=None, rst_in_p2=False, step=10e-9,
          spike=0.0, chop=True, chop_stall=None):
    """spike: volts added a side to x1 and x2 for 50 ns after each P2 rising edge (the
    chopper swap and switch charge); chop_stall: the clock (counted from the reset) on
    which CHOP does not toggle."""
    bits, x1s, x2s = ideal_loop(mu, n)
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
    # integrator outputs: integration k at first_p2 + k T
    x1 = np.zeros_like(t)
    x2 = np.zeros_like(t)
    for k in range(n + 1):
        at = t >= first_p2 + k * T
        x1[at] = x1s[k] * vref
        x2[at] = x2s[k] * vref
    if spike:
        hit = (ph > 1.05e-6) & (ph < 1.10e-6) & (t > first_p2)
        x1 = x1 + 2 * spike * hit
        x2 = x2 + 2 * spike * hit
    # CHOP toggles once a clock, in the gap before P1
    clock = np.floor((t - 0.5e-6) / T).astype(int)
    if chop_stall is not None:
        clock = clock - (clock >= chop_stall)
    chop_v = VDD * (clock % 2)
    vin = mu * vref
    cols = [bs, rst, p1, p2, VCM + vin / 2 + 0 * t, VCM - vin / 2 + 0 * t,
            VCM + vref / 2 + 0 * t, VCM - vref / 2 + 0 * t, VCM + 0 * t,
            VCM + x1 / 2, VCM - x1 / 2, VCM + x2 / 2, VCM - x2 / 2]
    if chop:
        cols.append(chop_v)
    np.savetxt(path, np.column_stack([t] + cols), fmt="%.9e")
    return sum(bits), n * mu
