"""Tests of post/step.py on code steps with a known exponential settle."""

import math

import numpy as np
import pytest

VREF = 1.0
LSB = VREF / 256
NAMES = ["time", "v(vout)", "v(dstep)"]
T_STEP = 10e-6                     # the control's edge runs from 10 us for 1 ns
T0 = T_STEP + 0.5e-9               # its 50 % crossing


def record(end=100e-6, dt=10e-9):
    t = np.arange(0, end + dt / 2, dt)
    return np.union1d(t, [T_STEP, T_STEP + 1e-9])


def control(t, low=0.0, high=1.2):
    return np.interp(t, [0, T_STEP, T_STEP + 1e-9, 1], [low, low, high, high])


def exponential(t, start, final, tau):
    """A step of S LSB settling as exp(-(t - t0)/tau) from t0 leaves the 0.5 LSB band at
    tau * ln(S / 0.5): for 128 LSB and tau = 1 us, ln(256) us = 5.545 us."""
    return np.where(t <= T0, start, final + (start - final) * np.exp(-(t - T0) / tau))


def write_step(post, folder, t, vout, dstep=None, names=NAMES):
    return post.write(folder / "step.dat", names, [t, vout, control(t) if dstep is None else dstep])


def fails(result, word):
    assert result.code != 0
    assert result.out == ""
    assert word.lower() in result.err.lower(), result.err


def test_rising_step_known_settle(post, tmp_path):
    t = record()
    write_step(post, tmp_path, t, exponential(t, 64 * LSB, 192 * LSB, 1e-6))
    r = post.run("step", tmp_path, "--vref", VREF)
    assert r.code == 0, r.err
    assert r["settle_us"] == pytest.approx(math.log(256), abs=0.01)     # 5.545 us
    assert r["step_mv"] == pytest.approx(128 * LSB * 1e3, abs=1e-3)     # +500 mV
    assert r["final_mv"] == pytest.approx(192 * LSB * 1e3, abs=1e-3)


def test_falling_step_keeps_its_sign(post, tmp_path):
    t = record()
    write_step(post, tmp_path, t, exponential(t, 192 * LSB, 64 * LSB, 2e-6),
               dstep=control(t, 1.2, 0.0))
    r = post.run("step", tmp_path, "--vref", VREF)
    assert r["settle_us"] == pytest.approx(2 * math.log(256), abs=0.02)
    assert r["step_mv"] == pytest.approx(-500, abs=1e-3)


def test_lsb_follows_vref(post, tmp_path):
    # With vref 2 V, 0.5 LSB is twice as wide: the settle shortens by tau * ln 2.
    t = record()
    write_step(post, tmp_path, t, exponential(t, 64 * LSB, 192 * LSB, 1e-6))
    r = post.run("step", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VREF": "2.0"})
    assert r["settle_us"] == pytest.approx(math.log(128), abs=0.01)


def test_the_last_excursion_counts(post, tmp_path):
    # A 1 LSB bump from 30 us to 30.5 us, long after the exponential is in the band:
    # the output leaves the band last at 30.5 us and is back, by interpolation, at 30.505 us.
    t = record()
    vout = exponential(t, 64 * LSB, 192 * LSB, 1e-6)
    vout[(t >= 30e-6 - 1e-12) & (t <= 30.5e-6 + 1e-12)] += 1 * LSB
    write_step(post, tmp_path, t, vout)
    r = post.run("step", tmp_path, "--vref", VREF)
    assert r["settle_us"] == pytest.approx(30.505 - T0 * 1e6, abs=0.002)


def test_uneven_time_steps(post, tmp_path):
    # A coarse record with dense points near the step, as ngspice writes one.
    t = np.union1d(np.linspace(0, 100e-6, 2001), T_STEP + np.geomspace(1e-9, 20e-6, 400))
    t = np.union1d(t, [T_STEP])
    write_step(post, tmp_path, t, exponential(t, 64 * LSB, 192 * LSB, 1e-6))
    r = post.run("step", tmp_path, "--vref", VREF)
    assert r["settle_us"] == pytest.approx(math.log(256), abs=0.01)


@pytest.mark.parametrize("drift, settled", [(0.008, False), (-0.008, False), (0.0035, True),
                                            (-0.0035, True)])
def test_drift_at_the_end(post, tmp_path, drift, settled):
    # A ramp of drift LSB/us from 60 us on: over the last 10 us it stays inside the 0.1 LSB band
    # either way, and only the slope tells a tail from a final value. The final value, the mean
    # over 98 to 100 us, carries 39 us of the ramp, so the step leaves the band where
    # 128 exp(-x) = 0.5 - 39 drift.
    t = record()
    vout = exponential(t, 64 * LSB, 192 * LSB, 1e-6) + drift * LSB * np.maximum(t - 60e-6, 0) / 1e-6
    write_step(post, tmp_path, t, vout)
    r = post.run("step", tmp_path, "--vref", VREF)
    if settled:
        assert r["settle_us"] == pytest.approx(math.log(128 / (0.5 - 39 * drift)), abs=0.01)
    else:
        fails(r, "drifts")


def test_not_settled(post, tmp_path):
    # tau = 15 us: at 90 us the output is still 128 * exp(-80/15) = 0.62 LSB away.
    t = record()
    write_step(post, tmp_path, t, exponential(t, 64 * LSB, 192 * LSB, 15e-6))
    fails(post.run("step", tmp_path, "--vref", VREF), "not settled")


def test_never_leaves_the_band(post, tmp_path):
    t = record()
    write_step(post, tmp_path, t, np.full(t.size, 0.5))
    fails(post.run("step", tmp_path, "--vref", VREF), "never leaves")


def test_control_must_cross_once(post, tmp_path):
    t = record()
    vout = exponential(t, 64 * LSB, 192 * LSB, 1e-6)
    twice = np.interp(t, [0, T_STEP, T_STEP + 1e-9, 50e-6, 50e-6 + 1e-9, 1], [0, 0, 1.2, 1.2, 0, 0])
    write_step(post, tmp_path, t, vout, dstep=twice)
    fails(post.run("step", tmp_path, "--vref", VREF), "2 times")
    write_step(post, tmp_path, t, vout, dstep=np.zeros(t.size))
    fails(post.run("step", tmp_path, "--vref", VREF), "constant")


def test_missing_vref(post, tmp_path):
    t = record()
    write_step(post, tmp_path, t, exponential(t, 64 * LSB, 192 * LSB, 1e-6))
    fails(post.run("step", tmp_path), "SIGNOFF_VREF")


def test_time_going_back(post, tmp_path):
    t = record()
    t[500] = t[498]
    write_step(post, tmp_path, t, exponential(t, 64 * LSB, 192 * LSB, 1e-6))
    fails(post.run("step", tmp_path, "--vref", VREF), "does not increase")


def test_too_few_points_at_the_end(post, tmp_path):
    t = np.concatenate([record(end=97e-6), [100e-6]])
    write_step(post, tmp_path, t, exponential(t, 64 * LSB, 192 * LSB, 1e-6))
    fails(post.run("step", tmp_path, "--vref", VREF), "at least 3")


def test_missing_file(post, tmp_path):
    fails(post.run("step", tmp_path, "--vref", VREF), "missing data file")


def test_missing_column(post, tmp_path):
    t = record()
    write_step(post, tmp_path, t, exponential(t, 64 * LSB, 192 * LSB, 1e-6),
               names=["time", "v(vout)", "v(step)"])
    fails(post.run("step", tmp_path, "--vref", VREF), "no column 'v(dstep)'")


@pytest.mark.parametrize("line", ["1.0e-05 0.25 1.2 0.3", "1.0e-05 0,25 1.2", "1.0e-05 NaN 1.2"])
def test_garbled_line(post, tmp_path, line):
    t = record()
    path = write_step(post, tmp_path, t, exponential(t, 64 * LSB, 192 * LSB, 1e-6))
    post.replace_line(path, 2000, line)
    fails(post.run("step", tmp_path, "--vref", VREF), "step.dat:2000")
