"""One-point production trim of bisque's gain-trim DAC (architecture, Trim; design review R8, R18).

The transfer: mu = Vin/Vref rises with temperature, and a conversion of n clocks counts
COUNT ~ n mu. The 6-bit trim code sets the chain's gain

    g(code) = 0.92 + 0.0025 code,     code 0 .. 63, g(32) = 1,

and mu is proportional to g. At a die temperature T0 given by the tester the procedure

  1. reads one n-clock conversion at the code now written, count1 at code_now;
  2. sets the target  n mu_ideal(T0) + residue_centre  (design review R18: neither read
     converts mu_ideal(T0), so the target is the ideal count plus the centre of the
     model's residue band, not the ideal loop's count at mu_ideal);
  3. computes  g_needed = g(code_now) target / count1,
               code1    = round((g_needed - 0.92) / 0.0025)   (nearest code, half up),
     writes code1 and reads again, count2;
  4. predicts the count at each neighbour j of code1 as count2 g(j) / g(code1); where a
     neighbour's prediction is nearer the target than count2, writes j and reads a third
     time, count3, and keeps j unless count3 is farther from the target than count2, in
     which case it writes code1 back (no fourth read).

Three reads and one step at most. Every input is checked before the first write; a bad
read after a write raises with the code written last and writes nothing more.

Command line, as a tester drives it (each count on one line of stdin; each code to write
on one line of stdout, "write CODE"; then the result):

    python3 -m trim.bq_trim --t0 27.0 --code-now 32 --mu-t0 0.588 --centre -0.15
"""
import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass, field

CODE_MIN, CODE_MAX = 0, 63          # 6-bit trim code
G0, G_STEP = 0.92, 0.0025           # g(code) = 0.92 + 0.0025 code (design review R6)
T_MIN_C, T_MAX_C = -40.0, 105.0     # the macro's range (specification)
N_DEFAULT = 4096                    # the trim's conversion length (architecture, Trim)
CENTRE_MAX = 4.0                    # counts: a loop's residue band is about a count wide
#                                     (architecture, Trim: -1.0 .. +0.7); a centre of more
#                                     than a few counts is a unit slip (percent, or mu)


class TrimError(Exception):
    """The trim could not run: the message says what was wrong and what was written."""


@dataclass
class TrimResult:
    code: int                 # the code left written
    reads: list               # every read, (code, count), in order
    target: float             # n mu_ideal(T0) + residue_centre, counts
    residual_pct: float       # (count at the final code / target - 1) * 100
    writes: list = field(default_factory=list)   # every code written, in order


def dac_gain(code):
    """The chain's gain at a trim code: g(code) = 0.92 + 0.0025 code."""
    _check_code(code, "code")
    return G0 + G_STEP * code


def target_count(mu_t0, residue_centre, n=N_DEFAULT):
    """The trim's target: n mu_ideal(T0) plus the centre of the residue band (R18)."""
    _check_n(n)
    if isinstance(mu_t0, bool) or not isinstance(mu_t0, numbers.Real) \
            or not math.isfinite(mu_t0) or not 0.0 < mu_t0 < 1.0:
        raise TrimError(f"mu_ideal(T0) = {mu_t0!r} is outside (0, 1); nothing was written")
    if isinstance(residue_centre, bool) or not isinstance(residue_centre, numbers.Real) \
            or not math.isfinite(residue_centre) or abs(residue_centre) > CENTRE_MAX:
        raise TrimError(f"residue_centre = {residue_centre!r} is not a number of counts within "
                        f"+-{CENTRE_MAX:g}; nothing was written")
    target = n * float(mu_t0) + float(residue_centre)
    if not 0.0 < target < n:
        raise TrimError(f"target {target:g} counts is outside 0 .. n = {n}; nothing was written")
    return target


def code_for(code_now, count, target):
    """The code whose gain moves count to target: g(code_now) target / count, nearest code."""
    g_needed = dac_gain(code_now) * target / count
    x = (g_needed - G0) / G_STEP
    code = math.floor(x + 0.5)
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"the needed gain {g_needed:.5f} (code {x:.2f}, from {count} counts at "
                        f"code {code_now} against a target of {target:.3f}) lies beyond codes "
                        f"{CODE_MIN} .. {CODE_MAX}: the part is out of the trim range; "
                        f"nothing was written")
    return code


def predicted_count(count, code, j):
    """The count expected at code j from a count read at code: count g(j) / g(code)."""
    return count * dac_gain(j) / dac_gain(code)


def nearer_neighbour(count, code, target):
    """The neighbour of code whose predicted count is nearer the target than count, or None."""
    best, best_d = None, abs(count - target)
    for j in (code - 1, code + 1):
        if CODE_MIN <= j <= CODE_MAX:
            d = abs(predicted_count(count, code, j) - target)
            if d < best_d:
                best, best_d = j, d
    return best


def trim(read, write, t0_c, code_now, mu_ideal, residue_centre, n=N_DEFAULT):
    """Trim one part at the die temperature t0_c (taken as exact).

    read()       -> the count of one n-clock conversion at the code now written
    write(code)  -> writes a trim code
    mu_ideal(t)  -> the ideal mu at t (from the model's reading function)
    residue_centre: the centre of the model's residue band, counts (e.g. -0.15)
    Returns a TrimResult; raises TrimError.
    """
    # -- everything checked before the first read and write --
    _check_n(n)
    if not callable(read) or not callable(write) or not callable(mu_ideal):
        raise TrimError("read, write and mu_ideal must be callables; nothing was written")
    if isinstance(t0_c, bool) or not isinstance(t0_c, numbers.Real) or not math.isfinite(t0_c) \
            or not T_MIN_C <= t0_c <= T_MAX_C:
        raise TrimError(f"T0 = {t0_c!r} C is outside {T_MIN_C:g} .. {T_MAX_C:g} C; nothing was written")
    _check_code(code_now, "code_now")
    try:
        mu_t0 = mu_ideal(t0_c)
    except Exception as e:
        raise TrimError(f"mu_ideal({t0_c}) failed ({type(e).__name__}: {e}); nothing was written") from e
    target = target_count(mu_t0, residue_centre, n)

    reads, writes = [], []

    def put(code):
        try:
            write(code)
        except Exception as e:
            last = f"code {writes[-1]} was written last" if writes else "nothing was written"
            raise TrimError(f"writing code {code} failed ({type(e).__name__}: {e}); {last}") from e
        writes.append(code)

    def get(code, what):
        k = len(reads) + 1
        last = f"code {writes[-1]} was written last" if writes else "nothing was written"
        try:
            c = read()
        except Exception as e:
            raise TrimError(f"read {k} ({what}, at code {code}) failed "
                            f"({type(e).__name__}: {e}); {last}") from e
        reason = _garbled(c, n)
        if reason:
            raise TrimError(f"read {k} ({what}, at code {code}) returned {c!r}: {reason}; {last}")
        reads.append((code, int(c)))
        return int(c)

    # 1. one conversion at the code now written
    count1 = get(code_now, "the first read")
    # 2., 3. the code, written and confirmed
    code1 = code_for(code_now, count1, target)
    put(code1)
    count2 = get(code1, "the confirming read")
    final, count_final = code1, count2
    # 4. one step where the confirming read shows the neighbour nearer
    j = nearer_neighbour(count2, code1, target)
    if j is not None:
        put(j)
        count3 = get(j, "the read after the step")
        if abs(count3 - target) > abs(count2 - target):
            put(code1)                      # the step made it worse: back, no fourth read
        else:
            final, count_final = j, count3
    return TrimResult(code=final, reads=reads, target=target,
                      residual_pct=(count_final / target - 1.0) * 100.0, writes=writes)


def _check_n(n):
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n <= 0:
        raise TrimError(f"n = {n!r} clocks is not a positive integer; nothing was written")


def _check_code(code, name):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) \
            or not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"{name} = {code!r} is not a trim code {CODE_MIN} .. {CODE_MAX}; "
                        f"nothing was written")


def _garbled(c, n):
    """Why a read is not a count of an n-clock conversion, or '' when it is one."""
    if c is None:
        return "no count (a missing read)"
    if isinstance(c, bool):
        return "a bool, not a count"
    if isinstance(c, numbers.Real) and not isinstance(c, numbers.Integral):
        if math.isfinite(c) and float(c).is_integer():
            return "a float, not an integer count (the counter gives integers)"
        return "not an integer count"
    if not isinstance(c, numbers.Integral):
        return "not an integer count"
    if c < 0:
        return "a negative count"
    if c == 0:
        return "a count of 0 (a conversion that never counted)"
    if c >= n:
        return f"{c} is n = {n} or more, a saturated conversion"
    return ""


# -- command line: the tester's side ------------------------------------------------------

_INT = re.compile(r"[+-]?[0-9]+")


def _stdin_read():
    line = sys.stdin.readline()
    if line == "":
        return None                         # end of input: a missing read
    s = line.strip()
    return int(s) if _INT.fullmatch(s) else s   # anything else is refused as garbled


def _stdout_write(code):
    print(f"write {code}", flush=True)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m trim.bq_trim",
                                 description="bisque one-point trim: counts on stdin, codes on stdout")
    ap.add_argument("--t0", type=float, required=True, help="die temperature given by the tester, C")
    ap.add_argument("--code-now", type=int, required=True, help="the trim code now written")
    ap.add_argument("--mu-t0", type=float, required=True, help="mu_ideal(T0) from the model")
    ap.add_argument("--centre", type=float, required=True, help="residue band centre, counts")
    ap.add_argument("--n", type=int, default=N_DEFAULT, help="clocks a conversion (4096)")
    a = ap.parse_args(argv)
    mu_t0 = a.mu_t0
    try:
        r = trim(_stdin_read, _stdout_write, a.t0, a.code_now, lambda t: mu_t0, a.centre, a.n)
    except TrimError as e:
        print(f"trim: error: {e}", file=sys.stderr)
        return 2
    print(f"code {r.code}")
    print("reads " + " ".join(f"{c}:{k}" for c, k in r.reads))
    print(f"target {r.target:.4f}")
    print(f"residual_pct {r.residual_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
