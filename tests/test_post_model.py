"""Tests of post/model.py on records whose INL difference, settling, wake-up and currents are known."""

import math

import numpy as np
import pytest

VREF = 1.0
LSB = VREF / 256
CODES = np.arange(8, 256)
TOP = 82 * 165 ** 2


def bow(k):
    """(k - 8)(255 - k)^2, scaled to 1 at its one top, code 90; 0 at codes 8 and 255."""
    return (k - 8) * (255 - k) ** 2 / TOP


def spike(code, size):
    return size * (CODES == code)


def write_top(post, folder, inl, parts=((8, 130), (131, 255)), tau=0.2e-6, hold=2.5e-6):
    """Transistor records as the deck writes them: each code held for `hold` after a 10 ns
    edge, VOUT settling to the line plus inl (LSB) as a single pole of tau; the first code
    held from the start."""
    for number, (first, last) in enumerate(parts, start=1):
        codes = list(range(first, last + 1)) if isinstance(first, int) else list(first)
        t, code, vout = [], [], []
        level = 0.0
        for n, k in enumerate(codes):
            start = 0.0 if n == 0 else 20e-6 + hold * (n - 1)
            target = 0.004 + LSB * k + LSB * np.interp(k, CODES, inl)
            previous = codes[n - 1] if n else k
            span = np.concatenate([start + np.arange(0, 10e-9, 1e-9),
                                   start + np.arange(10e-9, (20e-6 if n == 0 else hold), 50e-9)])
            share = np.clip((span - start) / 10e-9, 0, 1)
            t.append(span)
            code.append(previous + share * (k - previous))
            vout.append(target + (level - target) * np.exp(-(span - start) / tau))
            level = vout[-1][-1]
        post.write(folder / f"model_top_{number}.dat", ["time", "v(code)", "v(vout)"],
                   [np.concatenate(t), np.concatenate(code), np.concatenate(vout)])


def write_codes(post, folder, inl, change=None):
    vout = 0.002 + 1.002 * LSB * CODES + 1.002 * LSB * inl
    change = np.zeros(CODES.size) if change is None else change
    return post.write(folder / "model_codes.dat", ["code", "v(vout)", "v(change)"],
                      [CODES, vout, change])


def write_step(post, folder, tau=1e-6):
    t = np.arange(0, 42e-6, 10e-9)
    t0 = 2e-6
    vout = 0.25 + 0.5 * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))
    post.write(folder / "model_step.dat", ["time", "v(vout)", "v(dstep)"], [t, vout, t > t0])


def write_wake(post, folder, start=13e-6, tau=1e-6):
    t = np.arange(0, 50e-6, 10e-9)
    pd = t < 5e-6
    ready = t > 32.5e-6
    vout = (255 * LSB) * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
    idd = np.where(pd, 1.5e-9, np.where(ready, 7.9e-6, 5e-6))
    post.write(folder / "model_wake.dat", ["time", "v(vout)", "v(ready)", "v(pd)", "idd"],
               [t, vout, ready, pd, idd])


def write_logs(folder, seconds=(12.5, 30.25)):
    for number, value in enumerate(seconds, start=1):
        (folder / f"run_top_{number}.log").write_text(
            "No. of Data Rows : 200\n"
            f"Total analysis time (seconds) = {value}\n"
            "Note: Simulation executed from .control section\n")


def write_run(post, folder, top_inl, model_inl):
    write_top(post, folder, top_inl)
    write_codes(post, folder, model_inl)
    write_step(post, folder)
    write_wake(post, folder)
    write_logs(folder)


def test_bows_of_known_difference(post, tmp_path):
    # Top 0.2 LSB of bow, model 0.05: 0.15 LSB apart at code 90 (their sum would read 0.25).
    write_run(post, tmp_path, 0.2 * bow(CODES), 0.05 * bow(CODES))
    r = post.run("model", tmp_path, "--vref", VREF)
    assert r.code == 0, r.err
    assert r["inl_err_lsb"] == pytest.approx(0.15, abs=2e-5)
    assert r["inl_err_code"] == 90
    assert r["top_inl_lsb"] == pytest.approx(0.2, abs=2e-5)
    assert r["inl_lsb"] == pytest.approx(0.05, abs=2e-5)
    assert r["offset_err_mv"] == pytest.approx((0.002 + 1.002 * 8 * LSB - 0.004 - 8 * LSB) * 1e3,
                                               abs=1e-6)


def test_negative_bow_against_a_straight_top(post, tmp_path):
    write_run(post, tmp_path, 0 * bow(CODES), -0.12 * bow(CODES))
    r = post.run("model", tmp_path, "--vref", VREF)
    assert r["inl_err_lsb"] == pytest.approx(0.12, abs=2e-5)
    assert r["inl_err_code"] == 90


@pytest.mark.parametrize("first, second, worst", [((50, 0.1), (200, -0.2), 200),
                                                   ((50, -0.2), (200, 0.1), 50)])
def test_worst_code_in_either_order(post, tmp_path, first, second, worst):
    # The model carries one spike and the top the other, with the opposite sign.
    write_run(post, tmp_path, -spike(*second), spike(*first))
    r = post.run("model", tmp_path, "--vref", VREF)
    assert r["inl_err_lsb"] == pytest.approx(0.2, abs=2e-5)
    assert r["inl_err_code"] == worst


def test_settling_wake_currents_and_cpu_time(post, tmp_path):
    write_run(post, tmp_path, 0 * bow(CODES), 0 * bow(CODES))
    r = post.run("model", tmp_path, "--vref", VREF)
    # a single pole of 1 us from 0.5 V away enters 0.5 LSB after ln(0.5 V / 0.5 LSB) us
    assert r["settle_us"] == pytest.approx(math.log(0.5 / (0.5 * LSB)), abs=0.01)
    # VOUT is within 0.5 LSB at 13 + ln(510) us after the start, before READY at 27.5 us
    assert r["wake_us"] == pytest.approx(27.5, abs=0.01)
    assert r["iq_ua"] == pytest.approx(7.9, rel=1e-9)
    assert r["ipd_na"] == pytest.approx(1.5, rel=1e-9)
    assert r["top_cpu_s"] == pytest.approx(42.75, rel=1e-12)


def test_wake_set_by_a_late_output(post, tmp_path):
    write_run(post, tmp_path, 0 * bow(CODES), 0 * bow(CODES))
    write_wake(post, tmp_path, start=30e-6)
    r = post.run("model", tmp_path, "--vref", VREF)
    assert r["wake_us"] == pytest.approx(25 + math.log(2 * 255), abs=0.01)


def test_settling_scales_with_the_pole(post, tmp_path):
    write_run(post, tmp_path, 0 * bow(CODES), 0 * bow(CODES))
    write_step(post, tmp_path, tau=2e-6)
    r = post.run("model", tmp_path, "--vref", VREF)
    assert r["settle_us"] == pytest.approx(2 * math.log(0.5 / (0.5 * LSB)), abs=0.01)


# ---- Failures: each must exit non-zero with a message and print no figure. ----

def fails(result, word):
    assert result.code != 0
    assert result.out == ""
    assert word.lower() in result.err.lower(), result.err


@pytest.fixture
def good(post, tmp_path):
    write_run(post, tmp_path, 0.1 * bow(CODES), 0.1 * bow(CODES))
    return tmp_path


@pytest.mark.parametrize("name", ["model_codes.dat", "model_wake.dat", "model_step.dat"])
def test_missing_model_record(post, good, name):
    (good / name).unlink()
    fails(post.run("model", good, "--vref", VREF), name)


def test_missing_transistor_sweep(post, good):
    for path in good.glob("model_top_*.dat"):
        path.unlink()
    fails(post.run("model", good, "--vref", VREF), "model_top_")


def test_transistor_record_missing_a_code(post, good):
    write_top(post, good, 0 * bow(CODES), parts=((8, 130), (132, 255)))
    fails(post.run("model", good, "--vref", VREF), "code 131 is never held")


def test_transistor_records_overlap(post, good):
    write_top(post, good, 0 * bow(CODES), parts=((8, 130), (130, 255)))
    fails(post.run("model", good, "--vref", VREF), "code 130 is held twice")


def test_unsettled_transistor_hold(post, good):
    # a pole of 1 us leaves about 0.08 LSB of a 1 LSB step between the last two windows
    write_top(post, good, 0 * bow(CODES), tau=1e-6)
    fails(post.run("model", good, "--vref", VREF), "moved")


def test_short_transistor_hold(post, good):
    write_top(post, good, 0 * bow(CODES), hold=0.8e-6)
    fails(post.run("model", good, "--vref", VREF), "held for")


@pytest.mark.parametrize("line", ["100 garbage 0", "1.0e+02 3.9e-01", " 1.0e+02  nan 0"])
def test_garbled_model_line(post, good, line):
    post.replace_line(good / "model_codes.dat", 50, line)
    fails(post.run("model", good, "--vref", VREF), "model_codes.dat:50")


def test_unsettled_model(post, good):
    change = np.zeros(CODES.size)
    change[100] = 0.02 * LSB
    write_codes(post, good, 0 * bow(CODES), change)
    fails(post.run("model", good, "--vref", VREF), "still moved")


def test_missing_cpu_line(post, good):
    (good / "run_top_2.log").write_text("No. of Data Rows : 200\n")
    fails(post.run("model", good, "--vref", VREF), "run_top_2.log")


def test_missing_logs(post, good):
    for path in good.glob("run_top_*.log"):
        path.unlink()
    fails(post.run("model", good, "--vref", VREF), "run_top_")


def test_garbled_cpu_line(post, good):
    (good / "run_top_1.log").write_text("Total analysis time (seconds) = soon\n")
    fails(post.run("model", good, "--vref", VREF), "not a number")


def test_missing_vref(post, good):
    fails(post.run("model", good), "SIGNOFF_VREF")
