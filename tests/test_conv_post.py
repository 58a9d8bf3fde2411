"""The conversion post-processor (benches/conv_post.py) on synthetic conversions."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "cases"))
import conv_wave  # noqa: E402


def run(path, n=256):
    env = dict(os.environ, SIGNOFF_VDD="1.8")
    env.pop("SIGNOFF_DIR", None)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "conv_post.py"), str(path), str(n)],
                       capture_output=True, text=True, env=env)
    figs = {}
    for line in p.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            figs[k.strip()] = float(v)
    return p.returncode, figs, p.stdout


@pytest.mark.parametrize("mu", [0.42, 0.6, 0.8])
def test_ideal_conversion_counts(tmp_path, mu):
    f = tmp_path / "c.txt"
    count, ideal = conv_wave.write(f, mu=mu)
    rc, figs, out = run(f)
    assert rc == 0, out
    assert figs["count"] == count
    assert figs["bad_bits"] == 0
    assert figs["mu"] == pytest.approx(mu, rel=1e-6)
    assert figs["count_error"] == pytest.approx(abs(count - ideal), abs=1e-3)
    assert figs["count_error"] <= 1.5  # the ideal reset loop's residue


def test_bit_off_logic_level_voids_count_error(tmp_path):
    f = tmp_path / "c.txt"
    conv_wave.write(f, mid_bit=100)
    rc, figs, out = run(f)
    assert figs["bad_bits"] == 1
    assert "not at a logic level" in out
    assert "count_error" not in figs


def test_loop_reset_released_in_p2_is_refused(tmp_path):
    f = tmp_path / "c.txt"
    conv_wave.write(f, rst_in_p2=True)
    rc, figs, out = run(f)
    assert rc != 0
    assert "LOOP_RST fell during P2" in out
    assert "count_error" not in figs


def test_too_short_a_run_is_refused(tmp_path):
    f = tmp_path / "c.txt"
    conv_wave.write(f, n=100)
    rc, figs, out = run(f, n=256)
    assert rc != 0
    assert "count_error" not in figs


def test_missing_output_is_refused(tmp_path):
    rc, figs, out = run(tmp_path / "none.txt")
    assert rc != 0
    assert not figs


def test_temperature_read_follows_the_design_constant(tmp_path):
    f = tmp_path / "c.txt"
    conv_wave.write(f, mu=0.6)
    env = dict(os.environ, SIGNOFF_VDD="1.8")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "conv_post.py"), str(f), "256", "--temp"],
                       capture_output=True, text=True, env=env)
    assert p.returncode == 0, p.stdout
    t = float(p.stdout.split("temp_read_c = ")[1].split()[0])
    # vin = 4 (RL/R1) (k/q) ln 64 T with RL/R1 = 10/12
    assert t == pytest.approx(0.6 * 0.85 / (4 * 10 / 12 * 8.617333e-5 * 4.1588831) - 273.15, abs=0.01)


@pytest.mark.parametrize("mu", [0.42, 0.8])
def test_balance_error_of_the_ideal_loop_is_zero(tmp_path, mu):
    f = tmp_path / "c.txt"
    conv_wave.write(f, mu=mu)
    rc, figs, out = run(f)
    assert rc == 0, out
    assert figs["balance_error"] == pytest.approx(0, abs=2e-3)
    # the count itself carries the loop's residue, which balance_error takes out
    assert figs["count_error"] > 0.01


def test_swing_is_the_settled_value_and_the_spike_is_reported_apart(tmp_path):
    f = tmp_path / "c.txt"
    conv_wave.write(f, mu=0.8, spike=0.3)
    rc, figs, out = run(f)
    assert rc == 0, out
    clean = tmp_path / "d.txt"
    conv_wave.write(clean, mu=0.8)
    rc, ref, out = run(clean)
    assert figs["x1_side_v"] == pytest.approx(ref["x1_side_v"], abs=1e-4)
    assert figs["x2_side_v"] == pytest.approx(ref["x2_side_v"], abs=1e-4)
    assert figs["x1_peak_v"] > figs["x1_side_v"] + 0.25
    assert figs["x2_peak_v"] > figs["x2_side_v"] + 0.25


def test_chop_toggles_every_clock(tmp_path):
    f = tmp_path / "c.txt"
    conv_wave.write(f)
    rc, figs, out = run(f)
    assert figs["chop_missing"] == 0


def test_a_stalled_chopper_is_counted(tmp_path):
    f = tmp_path / "c.txt"
    conv_wave.write(f, chop_stall=150)
    rc, figs, out = run(f)
    assert figs["chop_missing"] == 1


def test_no_chop_column_prints_no_chop_figure(tmp_path):
    f = tmp_path / "c.txt"
    conv_wave.write(f, chop=False)
    rc, figs, out = run(f)
    assert rc == 0, out
    assert "chop_missing" not in figs
    assert "count" in figs
