"""Tests of post/func.py on code sequences whose errors from the endpoint line are known."""

import numpy as np
import pytest

S = 0.99 / 256
OFFSET = 1e-3
NAMES = ["time", "v(vout)", "v(ready)", "v(code)"]
SEGMENT = 40e-6


def level(k, e):
    """V(k) = 1 mV + s (k + e(k)): with e(8) = e(255) = 0 the line through codes 8 and 255 has
    slope s, so each segment's error is |e(k)| LSB."""
    return OFFSET + S * (k + e)


def func_record(plan, ready_at=20e-6, ready=None, start=10e-6, power_down=0.0):
    """plan: [(code, e) or (code, e, length)] from `start` on; code 0 before it.

    Code edges take 1 ns, with one sample in the middle of each.
    """
    edges = [start]
    for step in plan:
        edges.append(edges[-1] + (step[2] if len(step) > 2 else SEGMENT))
    end = edges[-1]
    t = np.arange(0, end + 5e-9, 10e-9)
    t = np.union1d(t, [x + d for x in edges[:-1] for d in (0, 0.5e-9, 1e-9)] + [ready_at, ready_at + 1e-9])
    t = t[t <= end]
    code = np.zeros(t.size)
    vout = np.full(t.size, power_down)
    previous_code, previous_v = 0.0, power_down
    for (step, begin, finish) in zip(plan, edges[:-1], edges[1:]):
        k, e = step[0], step[1]
        target = level(k, e) if k else power_down
        inside = (t > begin) & (t <= finish)
        x = t[inside] - begin
        code[inside] = np.interp(x, [0, 1e-9], [previous_code, k])
        vout[inside] = target + (previous_v - target) * np.exp(-x / 1e-6)
        previous_code, previous_v = k, target
    if ready is None:
        ready = np.interp(t, [0, ready_at, ready_at + 1e-9, 1], [0, 0, 1.2, 1.2])
    elif callable(ready):
        ready = ready(t)
    return t, vout, ready, code


def write_func(post, folder, columns, names=NAMES):
    return post.write(folder / "func.dat", names, columns)


def fails(result, word):
    assert result.code != 0
    assert result.out == ""
    assert word.lower() in result.err.lower(), result.err


@pytest.mark.parametrize("e64, e192, worst", [(0.3, -0.7, 192), (-0.7, 0.3, 64)])
def test_known_errors_worst_in_either_order(post, tmp_path, e64, e192, worst):
    plan = [(8, 0), (255, 0), (64, e64), (192, e192), (128, 0.2)]
    write_func(post, tmp_path, func_record(plan))
    r = post.run("func", tmp_path)
    assert r.code == 0, r.err
    assert r["err_lsb"] == pytest.approx(0.7, abs=1e-4)
    assert r["err_code"] == worst
    assert r["slope_mv"] == pytest.approx(S * 1e3, rel=1e-6)
    for k, e in [(8, 0), (255, 0), (64, e64), (192, e192), (128, 0.2)]:
        assert r[f"vout_{k}_mv"] == pytest.approx(level(k, e) * 1e3, abs=1e-5)


def test_earlier_visit_of_an_endpoint_code_counts(post, tmp_path):
    # Code 8 first at +0.9 LSB, later on the line: the line takes the later one, and the first
    # visit is the worst. Through the first visit the slope would be 0.36 % lower.
    plan = [(8, 0.9), (255, 0), (64, 0.5), (8, 0), (128, -0.1)]
    write_func(post, tmp_path, func_record(plan))
    r = post.run("func", env={"SIGNOFF_DIR": str(tmp_path)})
    assert r.code == 0, r.err
    assert r["err_lsb"] == pytest.approx(0.9, abs=1e-4)
    assert r["err_code"] == 8
    assert r["slope_mv"] == pytest.approx(S * 1e3, rel=1e-6)
    assert r["vout_8_mv"] == pytest.approx(level(8, 0.9) * 1e3, abs=1e-5)
    assert r["vout_8_2_mv"] == pytest.approx(level(8, 0) * 1e3, abs=1e-5)


def test_ready_low_in_a_window_costs_256_lsb(post, tmp_path):
    # READY drops from 129 us to 131 us, over the last 5 % of the code-64 segment (88 to 130 us).
    plan = [(8, 0), (255, 0), (64, 0.1), (192, 0), (128, 0)]

    def ready(t):
        return 1.2 * ((t >= 20e-6) & ((t < 129e-6) | (t > 131e-6)))

    write_func(post, tmp_path, func_record(plan, ready=ready))
    r = post.run("func", tmp_path)
    assert r["err_lsb"] == 256
    assert r["err_code"] == 64


def test_power_down_code_after_ready_is_not_judged(post, tmp_path):
    plan = [(8, 0), (255, 0), (0, 0), (64, 0.4), (128, -0.2)]
    write_func(post, tmp_path, func_record(plan))
    r = post.run("func", tmp_path)
    assert r["err_lsb"] == pytest.approx(0.4, abs=1e-4)
    assert r["err_code"] == 64
    assert "vout_0_mv" not in r.figures


def test_code_before_ready_is_not_judged(post, tmp_path):
    # Code 100 at +5 LSB ends before READY rises at 60 us; code 8 from 50 us is cut at READY.
    plan = [(100, 5), (8, 0), (255, 0), (64, 0.2)]
    write_func(post, tmp_path, func_record(plan, ready_at=60e-6))
    r = post.run("func", tmp_path)
    assert r["err_lsb"] == pytest.approx(0.2, abs=1e-4)
    assert "vout_100_mv" not in r.figures


def test_needs_codes_8_and_255_and_another(post, tmp_path):
    write_func(post, tmp_path, func_record([(8, 0), (64, 0), (128, 0)]))
    fails(post.run("func", tmp_path), "code 255 never appears")
    write_func(post, tmp_path, func_record([(255, 0), (64, 0), (128, 0)]))
    fails(post.run("func", tmp_path), "code 8 never appears")
    write_func(post, tmp_path, func_record([(8, 0), (255, 0), (8, 0)]))
    fails(post.run("func", tmp_path), "no code besides")


def test_code_between_integers(post, tmp_path):
    t, vout, ready, code = func_record([(8, 0), (255, 0), (64, 0)])
    code[code == 64] = 64.5
    write_func(post, tmp_path, (t, vout, ready, code))
    fails(post.run("func", tmp_path), "not an integer")


def test_too_few_points_at_the_end_of_a_segment(post, tmp_path):
    # A 100 ns segment has one 10 ns sample in its last 5 ns.
    write_func(post, tmp_path, func_record([(8, 0), (255, 0), (64, 0, 100e-9), (128, 0)]))
    fails(post.run("func", tmp_path), "at least 3")


def test_ready_never_rises(post, tmp_path):
    t, vout, _, code = func_record([(8, 0), (255, 0), (64, 0)])
    write_func(post, tmp_path, (t, vout, np.zeros(t.size), code))
    fails(post.run("func", tmp_path), "READY")


def test_output_falling_with_code(post, tmp_path):
    t, vout, ready, code = func_record([(8, 0), (255, 0), (64, 0)])
    write_func(post, tmp_path, (t, 1.0 - vout, ready, code))
    fails(post.run("func", tmp_path), "is not above")


def test_missing_file(post, tmp_path):
    fails(post.run("func", tmp_path), "missing data file")


def test_missing_column(post, tmp_path):
    write_func(post, tmp_path, func_record([(8, 0), (255, 0), (64, 0)]),
               names=["time", "v(vout)", "v(ready)", "v(d)"])
    fails(post.run("func", tmp_path), "no column 'v(code)'")


@pytest.mark.parametrize("line", ["5.0e-05 0.1 1.2", "5.0e-05 0.1 1.2 8 8", "5.0e-05 0.1 1.2 eight",
                                  "5.0e-05 0.1 nan 8"])
def test_garbled_line(post, tmp_path, line):
    path = write_func(post, tmp_path, func_record([(8, 0), (255, 0), (64, 0)]))
    post.replace_line(path, 5000, line)
    fails(post.run("func", tmp_path), "func.dat:5000")
