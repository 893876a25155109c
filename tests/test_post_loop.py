"""Tests of post/loop.py on loop gains with a known dominant pole and second pole."""

import math

import numpy as np
import pytest

VDD = 1.2
F = np.logspace(0, 8, 81)          # 1 Hz to 100 MHz, 10 points a decade
F1 = 10.0
NAMES = ["frequency", "vin", "tre", "tim"]


def two_pole(f, fu, f2, f1=F1):
    """T(f) = A0 / ((1 + j f/f1)(1 + j f/f2)) with |T(fu)| = 1, so ugf = fu and
    PM = 180 - atan(fu/f1) - atan(fu/f2) degrees exactly."""
    a0 = math.hypot(1, fu / f1) * math.hypot(1, fu / f2)
    return a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def pm_of(fu, f2, f1=F1):
    return 180 - math.degrees(math.atan(fu / f1)) - math.degrees(math.atan(fu / f2))


def a0_db_of(fu, f2, f1=F1, f=F[0]):
    return 20 * math.log10(abs(two_pole(np.array([f]), fu, f2, f1)[0]))


def grid(step=0.01, low=0.05, high=VDD - 0.05):
    """Levels from 0.5 V down to at most low and up to at least high, step apart."""
    down = 0.5 - step * np.arange(0, int(math.ceil((0.5 - low) / step - 1e-9)) + 1)
    up = 0.5 + step * np.arange(1, int(math.ceil((high - 0.5) / step - 1e-9)) + 1)
    return np.concatenate([down[::-1], up])


def write_loop(post, folder, levels, gain, f=F):
    """gain(level, f) -> complex T; one block per level, header repeated."""
    columns = [[], [], [], []]
    for level in levels:
        t = gain(level, f)
        for column, values in zip(columns, (f, np.full(f.size, level), t.real, t.imag)):
            column.extend(values)
    return post.write(folder / "loop.dat", NAMES, columns, blocks=[f.size] * len(levels))


def flat(level, f):
    return two_pole(f, 1e5, 2e5)


def near(level, value):
    return abs(level - value) < 5e-5


def test_one_level_known_answer(post, tmp_path):
    write_loop(post, tmp_path, grid(), flat)
    r = post.run("loop", tmp_path, "--vdd", VDD)
    assert r.code == 0, r.err
    assert r["ugf_khz"] == pytest.approx(100, rel=0.01)
    assert r["pm_deg"] == pytest.approx(pm_of(1e5, 2e5), abs=0.2)     # 63.44 deg
    assert r["ugf_dev_pct"] == pytest.approx(0, abs=0.1)
    assert r["a0_min_db"] == pytest.approx(a0_db_of(1e5, 2e5), abs=0.01)


@pytest.mark.parametrize("order", ["worst_low", "worst_high"])
def test_worst_levels_in_either_order(post, tmp_path, order):
    # UGF 85 kHz (-15 %) at one end and 110 kHz (+10 %) at the other; PM 50.2 deg (f2 = 120 kHz)
    # at one inner level and 56.3 deg (f2 = 150 kHz) at another. Swapped in the second order.
    a, b, c, d = (0.05, 1.15, 0.2, 1.0) if order == "worst_low" else (1.15, 0.05, 1.0, 0.2)

    def gain(level, f):
        if near(level, a):
            return two_pole(f, 85e3, 2e5)
        if near(level, b):
            return two_pole(f, 110e3, 2e5)
        if near(level, c):
            return two_pole(f, 1e5, 1.2e5)
        if near(level, d):
            return two_pole(f, 1e5, 1.5e5)
        return two_pole(f, 1e5, 2e5)

    write_loop(post, tmp_path, grid(), gain)
    r = post.run("loop", tmp_path, "--vdd", VDD)
    assert r.code == 0, r.err
    assert r["ugf_dev_pct"] == pytest.approx(15, rel=0.01)
    assert r["ugf_dev_at_v"] == pytest.approx(a, abs=1e-6)
    assert r["pm_deg"] == pytest.approx(pm_of(1e5, 1.2e5), abs=0.3)    # 50.2 deg
    assert r["pm_at_v"] == pytest.approx(c, abs=1e-6)
    assert r["ugf_khz"] == pytest.approx(100, rel=0.01)
    assert r["ugf_min_khz"] == pytest.approx(85, rel=0.01)
    assert r["ugf_max_khz"] == pytest.approx(110, rel=0.01)
    # The least low-frequency gain is at the 85 kHz level.
    assert r["a0_min_db"] == pytest.approx(a0_db_of(85e3, 2e5), abs=0.01)
    assert r["a0_at_v"] == pytest.approx(a, abs=1e-6)


def test_reference_is_the_level_at_half_a_volt(post, tmp_path):
    # Every level at 100 kHz but 0.5 V at 80 kHz: the others deviate by +25 %.
    write_loop(post, tmp_path, grid(),
               lambda level, f: two_pole(f, 8e4 if near(level, 0.5) else 1e5, 2e5))
    r = post.run("loop", tmp_path, "--vdd", VDD)
    assert r["ugf_khz"] == pytest.approx(80, rel=0.01)
    assert r["ugf_dev_pct"] == pytest.approx(25, rel=0.01)
    assert r["ugf_dev_at_v"] == pytest.approx(0.05, abs=1e-6)   # all tie: the lowest is named


def test_vdd_from_environment_and_levels_in_any_order(post, tmp_path):
    levels = grid()[::-1]
    write_loop(post, tmp_path, levels, flat)
    r = post.run("loop", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)})
    assert r.code == 0, r.err
    assert r["ugf_khz"] == pytest.approx(100, rel=0.01)


def test_gap_of_10_5_mv_passes_and_10_6_fails(post, tmp_path):
    write_loop(post, tmp_path, grid(step=0.0105), flat)
    assert post.run("loop", tmp_path, "--vdd", VDD).code == 0
    write_loop(post, tmp_path, grid(step=0.0106), flat)
    fails(post.run("loop", tmp_path, "--vdd", VDD), "gap of 10.6 mV")


def test_missing_level_is_a_gap(post, tmp_path):
    levels = [v for v in grid() if not near(v, 0.7)]
    write_loop(post, tmp_path, levels, flat)
    fails(post.run("loop", tmp_path, "--vdd", VDD), "gap of 20.0 mV")


def test_half_a_volt_within_0_1_mv(post, tmp_path):
    levels = grid()
    levels[np.abs(levels - 0.5) < 5e-5] = 0.5001
    write_loop(post, tmp_path, levels, flat)
    assert post.run("loop", tmp_path, "--vdd", VDD).code == 0
    levels[np.abs(levels - 0.5001) < 5e-5] = 0.4997
    write_loop(post, tmp_path, levels, flat)
    fails(post.run("loop", tmp_path, "--vdd", VDD), "0.5 V is not one of the levels")


def test_range_must_reach_both_ends(post, tmp_path):
    write_loop(post, tmp_path, grid(high=1.14), flat)
    fails(post.run("loop", tmp_path, "--vdd", VDD), "must cover")
    assert post.run("loop", tmp_path, "--vdd", 1.19).code == 0
    write_loop(post, tmp_path, grid(low=0.06), flat)
    fails(post.run("loop", tmp_path, "--vdd", VDD), "must cover")


def test_missing_vdd(post, tmp_path):
    write_loop(post, tmp_path, grid(), flat)
    fails(post.run("loop", tmp_path), "SIGNOFF_VDD")


def test_never_crosses_unity(post, tmp_path):
    write_loop(post, tmp_path, grid(), flat, f=np.logspace(0, 4, 41))
    fails(post.run("loop", tmp_path, "--vdd", VDD), "crosses 1 0 times")


def test_crosses_unity_again(post, tmp_path):
    # A resonance (Q = 50 at 1 MHz) lifts |T| back above 1 at one level.
    def gain(level, f):
        t = two_pole(f, 1e5, 2e5)
        if near(level, 0.8):
            t = t / (1 - (f / 1e6) ** 2 + 1j * f / (50 * 1e6))
        return t

    write_loop(post, tmp_path, grid(), gain)
    fails(post.run("loop", tmp_path, "--vdd", VDD), "level 0.8000 V: |T| crosses 1 3 times")


def test_starts_below_unity(post, tmp_path):
    # A0 is about 10^4 here: scaled to about 0.5, |T| never exceeds 1.
    write_loop(post, tmp_path, grid(), lambda level, f: 5e-5 * two_pole(f, 1e5, 2e5))
    fails(post.run("loop", tmp_path, "--vdd", VDD), "not above 1")


def test_wrong_sign_of_loop_gain(post, tmp_path):
    write_loop(post, tmp_path, grid(), lambda level, f: -two_pole(f, 1e5, 2e5))
    fails(post.run("loop", tmp_path, "--vdd", VDD), "real and positive")


def test_level_written_twice(post, tmp_path):
    write_loop(post, tmp_path, list(grid()) + [0.5], flat)
    fails(post.run("loop", tmp_path, "--vdd", VDD), "repeats a frequency")


# ---- Failures: each must exit non-zero with a message and print no figure. ----

def fails(result, word):
    assert result.code != 0
    assert result.out == ""
    assert word.lower() in result.err.lower(), result.err


def test_missing_file(post, tmp_path):
    fails(post.run("loop", tmp_path, "--vdd", VDD), "missing data file")


def test_missing_column(post, tmp_path):
    path = write_loop(post, tmp_path, grid(), flat)
    path.write_text(path.read_text().replace(" tim ", " im  "))
    fails(post.run("loop", tmp_path, "--vdd", VDD), "no column 'tim'")


@pytest.mark.parametrize("line", ["1.0e+03 5.0e-01 garbage 1.0", "1.0e+03 5.0e-01 1.0",
                                  "1.0e+03 5.0e-01 nan 1.0"])
def test_garbled_line(post, tmp_path, line):
    path = write_loop(post, tmp_path, grid(), flat)
    post.replace_line(path, 300, line)
    fails(post.run("loop", tmp_path, "--vdd", VDD), "loop.dat:300")
