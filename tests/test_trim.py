"""The one-point trim (trim/bq_trim.py) on fake parts (architecture, Trim; design review R8, R18).

The cases and their hand computations are in tests/cases/trim_cases.json. A fake part
reads round(n mu_part(code)) for a chain of known gain error (and, where a case says so,
a trim LSB off its nominal size, a carry DNL and a residue per read); its write records
the codes.
"""
import json
import math
import os
import random
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
from trim.bq_trim import TrimError, dac_gain, target_count, trim  # noqa: E402

with open(os.path.join(HERE, "cases", "trim_cases.json")) as f:
    CASES = json.load(f)
KNOWN = {c["name"]: c for c in CASES["known"]}
REFUSED = {c["name"]: c for c in CASES["refused"]}


def value(v):
    """A case value: {"float": "nan"} is a float, anything else as written."""
    return float(v["float"]) if isinstance(v, dict) and "float" in v else v


def mu_function(spec):
    if "ptat" in spec:
        mu_ref, t_ref = spec["ptat"]
        return lambda t: mu_ref * (t + 273.15) / (t_ref + 273.15)
    return lambda t: spec["const"]


class FakePart:
    """count = floor(n mu_ideal(T0) (1 + e) gp(code) + residue_k + 0.5); writes recorded."""

    def __init__(self, mu_t0, code_now, n=4096, gain_error=0.0, lsb_scale=1.0,
                 carry_dnl_lsb=0.0, residues=(0.0, 0.0, 0.0), script=None):
        self.mu_t0, self.code, self.n = mu_t0, code_now, n
        self.e, self.s, self.carry = gain_error, lsb_scale, carry_dnl_lsb
        self.residues = list(residues)
        self.script = script          # refused cases: what each read returns
        self.writes, self.counts = [], []
        self.overrun = False          # read called more often than a case allows

    def gp(self, code):
        return 1.0 + 0.0025 * self.s * (code - 32) - 0.0025 * self.carry * (code < 32)

    def count(self):
        k = len(self.counts)
        r = self.residues[k] if k < len(self.residues) else 0.0
        return math.floor(self.n * self.mu_t0 * (1.0 + self.e) * self.gp(self.code) + r + 0.5)

    def read(self):
        k = len(self.counts)
        if k >= 3 or (self.script is not None and k >= len(self.script)):
            self.overrun = True
            raise AssertionError("read called more often than the case allows")
        item = self.count() if self.script is None else self.script[k]
        if isinstance(item, dict) and item.get("part"):
            item = self.count()
        self.counts.append(item)
        if isinstance(item, dict) and "raise" in item:
            raise TimeoutError(item["raise"])
        return value(item)

    def write(self, code):
        self.writes.append(code)
        self.code = code


def setup(case):
    t0 = value(case.get("t0_c", 27.0))
    code_now = case.get("code_now", 32)
    n = case.get("n", 4096)
    centre = value(case.get("centre", -0.15))
    mu = mu_function(case.get("mu_ideal", {"ptat": [0.588, 27.0]}))
    try:
        mu_t0 = mu(t0)
    except Exception:
        mu_t0 = 0.5
    part = FakePart(mu_t0, code_now, n if isinstance(n, int) and n > 0 else 4096,
                    script=case.get("reads"), **case.get("part", {}))
    return part, dict(t0_c=t0, code_now=code_now, mu_ideal=mu, residue_centre=centre, n=n)


def assert_at_most_three_reads_one_step(r, part):
    """Three reads at most, one step at most, and every read at the code written then."""
    assert not part.overrun
    assert len(r.reads) == len(part.counts) <= 3
    assert 1 <= len(part.writes) <= 3
    assert part.writes == r.writes
    code1 = part.writes[0]
    assert [c for c, _ in r.reads[1:]] == part.writes[:2]
    if len(part.writes) >= 2:
        assert abs(part.writes[1] - code1) == 1          # one step, to a neighbour
    if len(part.writes) == 3:
        assert part.writes[2] == code1                   # written back, no fourth read
        assert len(r.reads) == 3
    assert part.code == r.code                           # what is left written is the result
    assert r.code in (code1, code1 + 1, code1 - 1)


# -- the gain law -------------------------------------------------------------------------

def test_dac_gain_law_and_its_local_steps():
    assert dac_gain(0) == 0.92
    assert dac_gain(32) == 1.0
    assert round(dac_gain(63), 12) == 1.0775
    assert round((dac_gain(1) / dac_gain(0) - 1) * 100, 4) == 0.2717    # 0.27 % at code 0
    assert round((dac_gain(63) / dac_gain(62) - 1) * 100, 4) == 0.2326  # 0.23 % at code 63
    for bad in (-1, 64, 31.5, True, None):
        with pytest.raises(TrimError, match="not a trim code 0 .. 63"):
            dac_gain(bad)


def test_target_is_the_ideal_count_plus_the_residue_centre():
    # design review R18: not the ideal loop's count at mu_ideal, n mu + centre
    assert round(target_count(0.588, -0.15), 6) == 2408.298
    assert target_count(4819 / 8192, 0.0) == 2409.5
    assert round(target_count(0.588, -0.15, n=256), 6) == 150.378


def test_mu_ideal_is_asked_at_the_given_t0_only():
    asked = []
    case = KNOWN["part_2pct_low_at_85C"]
    part, kw = setup(case)
    mu = kw["mu_ideal"]
    kw["mu_ideal"] = lambda t: (asked.append(t), mu(t))[1]
    trim(part.read, part.write, **kw)
    assert asked == [85.0]


# -- known answers ------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(KNOWN))
def test_known_answer(name):
    case = KNOWN[name]
    part, kw = setup(case)
    r = trim(part.read, part.write, **kw)
    exp = case["expect"]
    assert r.code == exp["code"]
    assert [list(x) for x in r.reads] == exp["reads"]
    assert part.writes == exp["writes"]
    assert round(r.target, 4) == exp["target"]
    assert round(r.residual_pct, 4) == exp["residual_pct"]
    assert_at_most_three_reads_one_step(r, part)


def slipped_code(variant, code_now, count, target):
    """The first code with a slip in the computation, to show the exact code catches it."""
    g, ratio = dac_gain(code_now), target / count
    g_needed = {"g_half": g / 2 * ratio,                       # a factor of 2 in g(code)
                "sign": g * (1 - (ratio - 1)),                 # the correction subtracted
                "half_correction": g * (1 + (ratio - 1) / 2),  # half the correction
                "double_correction": g * (1 + 2 * (ratio - 1)),
                "no_g_code_now": ratio}[variant]               # g(code_now) left out
    code = math.floor((g_needed - 0.92) / 0.0025 + 0.5)
    return code if 0 <= code <= 63 else "refused"


@pytest.mark.parametrize("name", ["part_2pct_low", "part_5pct_high_from_code_10"])
def test_factor_of_two_and_sign_slips_are_caught(name):
    case = KNOWN[name]
    part, kw = setup(case)
    r = trim(part.read, part.write, **kw)
    code_now, count1 = r.reads[0]
    assert r.writes[0] == case["expect"]["code"]
    for variant, slipped in case["slips"].items():
        assert slipped_code(variant, code_now, count1, r.target) == slipped, variant
        if variant != "no_g_code_now" or code_now != 32:   # g(32) = 1 hides that slip
            assert slipped != r.writes[0], variant


def test_r18_two_counts_from_mu_ideal_accepted_without_a_step():
    for name, above in (("r18_trimmed_mu_2_counts_above", True), ("r18_trimmed_mu_2_counts_below", False)):
        case = KNOWN[name]
        part, kw = setup(case)
        r = trim(part.read, part.write, **kw)
        code = case["expect"]["code"]
        n_mu = kw["n"] * kw["mu_ideal"](kw["t0_c"])
        true_at_code = n_mu * (1 + case["part"]["gain_error"]) * dac_gain(code)
        assert round(true_at_code - n_mu, 9) == (2.0 if above else -2.0)
        assert len(r.reads) == 2 and r.writes == [code] and r.code == code


def test_ends_use_their_own_local_step():
    # code 0: 0.27 % step, no move; code 63: 0.23 % step, moves to 62 (the case file's hand lines)
    c0 = KNOWN["code_0_local_step"]["expect"]
    c63 = KNOWN["code_63_local_step"]["expect"]
    count0, t0 = c0["reads"][1][1], c0["target"]
    assert abs(count0 * dac_gain(1) / dac_gain(0) - t0) > abs(count0 - t0)      # 0.27 %: stays
    assert abs(count0 * 1.0025 - t0) < abs(count0 - t0)                        # 0.25 %: would move
    count63, t63 = c63["reads"][1][1], c63["target"]
    assert abs(count63 * dac_gain(62) / dac_gain(63) - t63) < abs(count63 - t63)  # 0.23 %: moves
    assert abs(count63 / 1.0025 - t63) > abs(count63 - t63)                    # 0.25 %: would stay
    assert c0["code"] == 0 and c0["writes"] == [0]
    assert c63["code"] == 62 and c63["writes"] == [63, 62]


# -- refused inputs -----------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refused(name):
    case = REFUSED[name]
    part, kw = setup(case)
    with pytest.raises(TrimError) as ei:
        trim(part.read, part.write, **kw)
    msg = str(ei.value)
    for s in case["error"]:
        assert s in msg, f"{s!r} not in {msg!r}"
    assert not part.overrun
    assert part.writes == case.get("writes", [])
    assert len(part.counts) == case["reads_made"]


def test_bad_callables_and_types_write_nothing():
    part, kw = setup(KNOWN["part_2pct_low"])
    for bad in (dict(t0_c=True), dict(t0_c="27"), dict(code_now=True), dict(n=4096.0),
                dict(n=True), dict(residue_centre=float("nan")), dict(mu_ideal=0.588),
                dict(mu_ideal=lambda t: float("nan")), dict(mu_ideal=lambda t: 1 / 0)):
        with pytest.raises(TrimError, match="nothing was written"):
            trim(part.read, part.write, **dict(kw, **bad))
    with pytest.raises(TrimError, match="must be callables"):
        trim(None, part.write, **kw)
    assert part.writes == [] and part.counts == []


def test_numpy_integer_counts_are_counts():
    case = KNOWN["step_to_the_neighbour_below"]
    part, kw = setup(case)
    r = trim(lambda: np.int64(part.read()), part.write, **kw)
    assert r.code == 39 and [list(x) for x in r.reads] == case["expect"]["reads"]


# -- three reads and one step at most, on many parts --------------------------------------

def test_three_reads_and_one_step_at_most_over_many_parts():
    sw = CASES["sweep"]
    rng = random.Random(sw["seed"])          # random() alone: its stream is fixed across versions

    def draw(lo_hi):
        lo, hi = lo_hi
        return lo + (hi - lo) * rng.random()

    mu = mu_function(sw["mu_ideal"])
    seen = dict(trimmed=0, refused=0, stepped=0, written_back=0)
    for _ in range(sw["parts"]):
        t0 = draw(sw["t0_c"])
        code_now = int(64 * rng.random())
        part = FakePart(mu(t0), code_now, gain_error=draw(sw["gain_error"]),
                        lsb_scale=draw(sw["lsb_scale"]), carry_dnl_lsb=draw(sw["carry_dnl_lsb"]),
                        residues=[draw(sw["residue"]) for _ in range(3)])
        try:
            r = trim(part.read, part.write, t0, code_now, mu, sw["centre"])
        except TrimError as e:
            assert "beyond codes 0 .. 63" in str(e) and part.writes == [] and len(part.counts) == 1
            seen["refused"] += 1
            continue
        seen["trimmed"] += 1
        assert_at_most_three_reads_one_step(r, part)
        (code1, c2), t = r.reads[1], r.target
        if len(r.reads) == 3:
            seen["stepped"] += 1
            c3 = r.reads[2][1]
            kept = abs(c3 - t) <= abs(c2 - t)
            seen["written_back"] += not kept
            assert r.code == (r.reads[2][0] if kept else code1)
            final = c3 if kept else c2
        else:
            final = c2
            for j in (code1 - 1, code1 + 1):      # no neighbour was predicted nearer
                if 0 <= j <= 63:
                    assert abs(c2 * dac_gain(j) / dac_gain(code1) - t) >= abs(c2 - t)
        assert r.residual_pct == (final / t - 1) * 100
    assert seen == sw["expect"]               # the sweep met every branch, counted exactly


# -- command line -------------------------------------------------------------------------

def run_cli(stdin, *args):
    return subprocess.run([sys.executable, "-m", "trim.bq_trim", "--t0", "27.0", "--code-now", "32",
                           "--mu-t0", "0.588", "--centre", "-0.15", *args],
                          input=stdin, capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("name", ["part_2pct_low", "step_to_the_neighbour_below", "step_up_made_it_worse"])
def test_cli_as_a_tester_drives_it(name):
    exp = KNOWN[name]["expect"]
    p = run_cli("".join(f"{c}\n" for _, c in exp["reads"]))
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines() == [f"write {c}" for c in exp["writes"]] + [
        f"code {exp['code']}",
        "reads " + " ".join(f"{c}:{k}" for c, k in exp["reads"]),
        f"target {exp['target']:.4f}",
        f"residual_pct {exp['residual_pct']:.4f}"]


def test_cli_garbled_line_writes_nothing():
    p = run_cli("2360.5\n")
    assert p.returncode == 2
    assert p.stdout == ""
    assert "returned '2360.5': not an integer count; nothing was written" in p.stderr


def test_cli_missing_confirming_read_says_the_code_written():
    p = run_cli("2360\n")
    assert p.returncode == 2
    assert p.stdout.splitlines() == ["write 40"]
    assert "read 2 (the confirming read, at code 40) returned None" in p.stderr
    assert "code 40 was written last" in p.stderr
