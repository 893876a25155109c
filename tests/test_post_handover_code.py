"""post/handover_code.py on switch-diode sweeps with a known hand-over input.

vswd follows n U_T ln(1 + exp((vin - v0) / (n U_T))) plus an offset, so it is flat below v0
and rises with a slope of one above; it reaches its largest value minus 80 mV at a known input.
"""

import math

import numpy as np

NAMES = ["v-sweep", "vsdt", "vswd"]
NUT = 0.035


def sweep(v0, top=1.15, step=0.005, reverse=False):
    vin = np.arange(0.05, top + 1e-9, step)
    soft = NUT * np.log1p(np.exp((vin - v0) / NUT))
    vswd = 0.05 + np.minimum(soft, 0.4)
    return (vin[::-1], vswd[::-1]) if reverse else (vin, vswd)


def expected_input(v0):
    vin, vswd = sweep(v0)
    level = vswd.max() - 0.08
    return float(np.interp(level, vswd[vswd < vswd.max() - 1e-9], vin[vswd < vswd.max() - 1e-9]))


def write(post, folder, vin, vswd, names=NAMES):
    return post.write(folder / "handover_op.dat", names, [vin, np.zeros_like(vin), vswd])


def test_known_code(post, tmp_path):
    vin, vswd = sweep(0.3)
    write(post, tmp_path, vin, vswd)
    r = post.run("handover_code", tmp_path, "--vref", 1.0)
    want = expected_input(0.3)
    assert abs(r["vin_ho_v"] - want) < 2e-3
    assert r["code_ho"] == round(want * 256)


def test_reference_scales_the_code(post, tmp_path):
    vin, vswd = sweep(0.3)
    write(post, tmp_path, vin, vswd)
    low = post.run("handover_code", tmp_path, "--vref", 0.8)
    full = post.run("handover_code", tmp_path, "--vref", 1.0)
    assert abs(low["code_ho"] - 1.25 * full["code_ho"]) <= 1


def test_first_rise_is_taken(post, tmp_path):
    vin, vswd = sweep(0.3)
    vswd = np.where(vin > 1.0, vswd - 0.2 * (vin - 1.0) / 0.15, vswd)
    vswd = np.where(vin > 1.1, vswd.max(), vswd)
    write(post, tmp_path, vin, vswd)
    r = post.run("handover_code", tmp_path, "--vref", 1.0)
    assert abs(r["vin_ho_v"] - expected_input(0.3)) < 2e-3


def test_decreasing_input_fails(post, tmp_path):
    vin, vswd = sweep(0.3, reverse=True)
    write(post, tmp_path, vin, vswd)
    assert post.run("handover_code", tmp_path, "--vref", 1.0).code != 0


def test_flat_switch_fails(post, tmp_path):
    vin = np.arange(0.05, 1.15, 0.005)
    write(post, tmp_path, vin, np.full_like(vin, 0.1))
    assert post.run("handover_code", tmp_path, "--vref", 1.0).code != 0


def test_hand_over_below_the_sweep_fails(post, tmp_path):
    vin, vswd = sweep(-0.5)
    write(post, tmp_path, vin, vswd)
    assert post.run("handover_code", tmp_path, "--vref", 1.0).code != 0


def test_code_above_range_fails(post, tmp_path):
    vin, vswd = sweep(0.75)
    write(post, tmp_path, vin, vswd)
    assert post.run("handover_code", tmp_path, "--vref", 1.0).code != 0


def test_missing_column_fails(post, tmp_path):
    vin, vswd = sweep(0.3)
    write(post, tmp_path, vin, vswd, names=["v-sweep", "vsdt", "vsw"])
    assert post.run("handover_code", tmp_path, "--vref", 1.0).code != 0


def test_missing_file_fails(post, tmp_path):
    assert post.run("handover_code", tmp_path, "--vref", 1.0).code != 0


def test_garbled_row_fails(post, tmp_path):
    vin, vswd = sweep(0.3)
    path = write(post, tmp_path, vin, vswd)
    post.replace_line(path, 5, " 1.0e-01  x.y  0.2")
    assert post.run("handover_code", tmp_path, "--vref", 1.0).code != 0
