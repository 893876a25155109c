"""Tests of post/wake.py on wake-ups with a known overshoot, settle and READY time."""

import math

import numpy as np
import pytest

VREF = 1.0
LSB = VREF / 256
NAMES = ["time", "v(vout)", "v(ready)", "v(pd)"]
T_PD_EDGE = 5e-6
T_PD = T_PD_EDGE + 0.5e-9          # PD's 50 % crossing (1 ns edge from 5 us)
US = 1e-6


def edge(t, at, before, after):
    return np.interp(t, [0, at, at + 1e-9, 1], [before, before, after, after])


def wake_record(start, final, bump=0.0, bump_at=15.0, ready_at=14.0, end=60e-6, ready=None):
    """(t, vout, ready, pd) with READY's 50 % crossing at t_pd + ready_at us.

    After PD falls at t_pd, VOUT approaches its final value as exp(-x/1 us) (x = t - t_pd) and
    then carries a bump of O LSB shaped exp(-((x - xb)/1 us)^2). With O above 0.5 the output
    leaves the 0.5 LSB band last at x = xb + sqrt(ln(2 O)) us, the overshoot is O, and READY's
    error at x_r is O exp(-(x_r - xb)^2) LSB (less a tail of the exponential below 1e-3 LSB).
    """
    t_ready = T_PD + ready_at * US - 0.5e-9
    t = np.union1d(np.arange(0, end + 5e-9, 10e-9),
                   [T_PD_EDGE, T_PD_EDGE + 1e-9, t_ready, t_ready + 1e-9])
    x = (t - T_PD) / US
    vout = np.where(x <= 0, start, final + (start - final) * np.exp(-np.maximum(x, 0))
                    + bump * LSB * np.exp(-((x - bump_at) ** 2)))
    if ready is None:
        ready = edge(t, t_ready, 0.0, 1.2)
    return t, vout, ready(t) if callable(ready) else ready, edge(t, T_PD_EDGE, 1.2, 0.0)


def write_wake(post, folder, label, columns, names=NAMES):
    return post.write(folder / f"wake_{label}.dat", names, columns)


def fails(result, word):
    assert result.code != 0
    assert result.out == ""
    assert word.lower() in result.err.lower(), result.err


def test_rising_wake_known_answer(post, tmp_path):
    write_wake(post, tmp_path, "255", wake_record(0.0, 255 * LSB, bump=2.0))
    r = post.run("wake", tmp_path, "--vref", VREF)
    assert r.code == 0, r.err
    assert r["overshoot_lsb"] == pytest.approx(2.0, abs=1e-3)
    assert r["wake_us"] == pytest.approx(15 + math.sqrt(math.log(4)), abs=0.005)    # 16.18 us
    assert r["ready_err_lsb"] == pytest.approx(2 * math.exp(-1), abs=2e-3)          # 0.736 LSB
    assert r["wake_us_255"] == r["wake_us"]
    assert r["overshoot_lsb_255"] == r["overshoot_lsb"]
    assert r["ready_err_lsb_255"] == r["ready_err_lsb"]


def test_ready_later_than_settling_sets_wake(post, tmp_path):
    write_wake(post, tmp_path, "8", wake_record(0.0, 8 * LSB, bump=0.3, bump_at=10, ready_at=25))
    r = post.run("wake", tmp_path, "--vref", VREF)
    assert r["wake_us"] == pytest.approx(25.0, abs=1e-3)
    assert r["overshoot_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert r["ready_err_lsb"] == pytest.approx(0, abs=1e-3)


def test_falling_wake_is_mirrored(post, tmp_path):
    # From 200 LSB down to 100 LSB with a dip of 1.5 LSB below final: overshoot 1.5 LSB.
    write_wake(post, tmp_path, "100", wake_record(200 * LSB, 100 * LSB, bump=-1.5))
    r = post.run("wake", tmp_path, "--vref", VREF)
    assert r["overshoot_lsb"] == pytest.approx(1.5, abs=1e-3)
    assert r["wake_us"] == pytest.approx(15 + math.sqrt(math.log(3)), abs=0.005)


def test_a_dip_under_a_rising_wake_is_no_overshoot(post, tmp_path):
    write_wake(post, tmp_path, "255", wake_record(0.0, 255 * LSB, bump=-2.0))
    r = post.run("wake", tmp_path, "--vref", VREF)
    assert r["overshoot_lsb"] == pytest.approx(0, abs=1e-3)
    assert r["wake_us"] == pytest.approx(15 + math.sqrt(math.log(4)), abs=0.005)


@pytest.mark.parametrize("first, second", [("255", "8"), ("8", "255")])
def test_worst_over_files_in_either_order(post, tmp_path, first, second):
    # File A: wake 16.18 us, READY error 0.736 LSB, overshoot 2 LSB.
    # File B: wake 25 us, READY error about 0, overshoot 0.3 LSB.
    # The files are read in name order (wake_255 before wake_8): each worst comes first in
    # one order and last in the other.
    write_wake(post, tmp_path, first, wake_record(0.0, 255 * LSB, bump=2.0))
    write_wake(post, tmp_path, second, wake_record(0.0, 8 * LSB, bump=0.3, bump_at=10, ready_at=25))
    r = post.run("wake", tmp_path, "--vref", VREF)
    assert r.code == 0, r.err
    assert r["wake_us"] == pytest.approx(25.0, abs=1e-3)
    assert r["ready_err_lsb"] == pytest.approx(2 * math.exp(-1), abs=2e-3)
    assert r["overshoot_lsb"] == pytest.approx(2.0, abs=1e-3)
    assert r[f"wake_us_{first}"] == pytest.approx(15 + math.sqrt(math.log(4)), abs=0.005)
    assert r[f"wake_us_{second}"] == pytest.approx(25.0, abs=1e-3)
    assert r[f"overshoot_lsb_{second}"] == pytest.approx(0.3, abs=1e-3)
    assert r[f"ready_err_lsb_{second}"] == pytest.approx(0, abs=1e-3)


def test_ready_high_before_power_down_ends_is_not_taken(post, tmp_path):
    # READY high for the first 3 us (before PD falls), then its real rise at x = 14 us.
    def ready(t):
        return edge(t, 3e-6, 1.2, 0.0) + edge(t, T_PD + 14 * US - 0.5e-9, 0.0, 1.2)

    write_wake(post, tmp_path, "255", wake_record(0.0, 255 * LSB, bump=2.0, ready=ready))
    r = post.run("wake", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VREF": "1.0"})
    assert r.code == 0, r.err
    assert r["ready_err_lsb"] == pytest.approx(2 * math.exp(-1), abs=2e-3)


def test_ready_never_rises(post, tmp_path):
    t, vout, _, pd = wake_record(0.0, 255 * LSB)
    write_wake(post, tmp_path, "255", (t, vout, np.full(t.size, 1e-3), pd))
    fails(post.run("wake", tmp_path, "--vref", VREF), "never rises")
    write_wake(post, tmp_path, "255", (t, vout, np.zeros(t.size), pd))
    fails(post.run("wake", tmp_path, "--vref", VREF), "never goes above 0 V")


def test_ready_rises_only_before_power_down_ends(post, tmp_path):
    t, vout, _, pd = wake_record(0.0, 255 * LSB)
    write_wake(post, tmp_path, "255", (t, vout, edge(t, 1e-6, 0.0, 1.2), pd))
    fails(post.run("wake", tmp_path, "--vref", VREF), "never rises after PD falls")


def test_pd_never_falls(post, tmp_path):
    t, vout, ready, _ = wake_record(0.0, 255 * LSB)
    write_wake(post, tmp_path, "255", (t, vout, ready, np.full(t.size, 1.2)))
    fails(post.run("wake", tmp_path, "--vref", VREF), "PD falls 0 times")


def test_not_settled(post, tmp_path):
    # A bump of 1 LSB at x = 54 us sits in the last 10 % of the record.
    write_wake(post, tmp_path, "255", wake_record(0.0, 255 * LSB, bump=1.0, bump_at=54))
    fails(post.run("wake", tmp_path, "--vref", VREF), "not settled")


def with_drift(record, lsb_per_us, from_us=40.0):
    """The record with a ramp of lsb_per_us added from x = from_us to its end."""
    t, vout, ready, pd = record
    x = (t - T_PD) / US
    return t, vout + lsb_per_us * LSB * np.maximum(x - from_us, 0.0), ready, pd


@pytest.mark.parametrize("drift", [0.008, -0.008, 0.02])
def test_slow_drift_is_not_settled(post, tmp_path, drift):
    # Over the last 6 us a drift of 0.008 LSB/us moves 0.05 LSB, inside the 0.1 LSB band,
    # but a tail that still moves this fast has not reached its final value.
    write_wake(post, tmp_path, "130", with_drift(wake_record(0.0, 130 * LSB), drift))
    fails(post.run("wake", tmp_path, "--vref", VREF), "not settled")


@pytest.mark.parametrize("drift", [0.0035, -0.0035])
def test_drift_under_the_limit_is_settled(post, tmp_path, drift):
    write_wake(post, tmp_path, "130", with_drift(wake_record(0.0, 130 * LSB), drift))
    r = post.run("wake", tmp_path, "--vref", VREF)
    assert r.code == 0, r.err
    assert r["wake_us"] == pytest.approx(14.0, abs=1e-3)


def test_output_not_held_in_power_down(post, tmp_path):
    write_wake(post, tmp_path, "255", wake_record(255 * LSB, 255 * LSB))
    fails(post.run("wake", tmp_path, "--vref", VREF), "never leaves")


def test_no_wake_files(post, tmp_path):
    fails(post.run("wake", tmp_path, "--vref", VREF), "no wake_*.dat")


def test_label_that_cannot_name_a_figure(post, tmp_path):
    write_wake(post, tmp_path, "a-b", wake_record(0.0, 255 * LSB, bump=2.0))
    fails(post.run("wake", tmp_path, "--vref", VREF), "cannot name a figure")


def test_missing_vref(post, tmp_path):
    write_wake(post, tmp_path, "255", wake_record(0.0, 255 * LSB, bump=2.0))
    fails(post.run("wake", tmp_path), "SIGNOFF_VREF")


def test_missing_column(post, tmp_path):
    write_wake(post, tmp_path, "255", wake_record(0.0, 255 * LSB, bump=2.0),
               names=["time", "v(vout)", "v(ready)", "v(pdn)"])
    fails(post.run("wake", tmp_path, "--vref", VREF), "no column 'v(pd)'")


@pytest.mark.parametrize("line", ["2.0e-05 1.0 1.2", "2.0e-05 1.0 1.2 0 0", "2.0e-05 1.0 high 0",
                                  "2.0e-05 1.0 -nan 0"])
def test_garbled_line_in_one_of_two_files(post, tmp_path, line):
    write_wake(post, tmp_path, "255", wake_record(0.0, 255 * LSB, bump=2.0))
    path = write_wake(post, tmp_path, "8", wake_record(0.0, 8 * LSB))
    post.replace_line(path, 1000, line)
    fails(post.run("wake", tmp_path, "--vref", VREF), "wake_8.dat:1000")
