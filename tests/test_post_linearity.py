"""Tests of post/linearity.py on DC sweeps whose INL, DNL, gain and offset are known."""

import numpy as np
import pytest

VREF = 1.0
LSB = VREF / 256
CODES = np.arange(0, 256)
NAMES = ["v-sweep", "v(vout)"]


def bow(k):
    """(k - 8)(255 - k)^2, scaled to 1 at its one top, code 90; 0 at codes 8 and 255.

    Its steepest rise is into code 9: bow(9) - bow(8) = 246^2 / TOP; the steepest fall,
    near code 173, is about a third of that.
    """
    return (k - 8) * (255 - k) ** 2 / TOP


TOP = 82 * 165 ** 2


def sweep(post, folder, vout, codes=CODES, names=NAMES, blocks=None):
    return post.write(folder / "linearity.dat", names, [codes, vout], blocks)


def test_bow_gain_and_offset(post, tmp_path):
    # Gain 1.01 LSB per code, offset +2 mV, and a bow of +0.75 measured LSB at code 90.
    slope = 1.01 * LSB
    sweep(post, tmp_path, 0.002 + slope * CODES + 0.75 * slope * bow(CODES))
    r = post.run("linearity", tmp_path, "--vref", VREF)
    assert r.code == 0, r.err
    assert r["inl_lsb"] == pytest.approx(0.75, rel=1e-5)
    assert r["inl_code"] == 90
    assert r["dnl_lsb"] == pytest.approx(0.75 * 246 ** 2 / TOP, rel=1e-5)
    assert r["dnl_code"] == 9
    assert r["gain_err_pct"] == pytest.approx(1.0, abs=1e-4)
    assert r["offset_mv"] == pytest.approx(2.0, abs=1e-5)


def test_negative_bow_gain_and_offset_keep_their_signs(post, tmp_path):
    slope = 0.98 * LSB
    sweep(post, tmp_path, -0.003 + slope * CODES - 0.5 * slope * bow(CODES))
    r = post.run("linearity", tmp_path, "--vref", VREF)
    assert r["inl_lsb"] == pytest.approx(0.5, rel=1e-5)
    assert r["inl_code"] == 90
    assert r["gain_err_pct"] == pytest.approx(-2.0, abs=1e-4)
    assert r["offset_mv"] == pytest.approx(-3.0, abs=1e-5)


def test_gain_error_is_against_vref(post, tmp_path):
    # The same table read with vref 1.01 V has no gain error.
    sweep(post, tmp_path, 1.01 * LSB * CODES)
    assert post.run("linearity", tmp_path, "--vref", 1.01)["gain_err_pct"] == pytest.approx(0, abs=1e-4)
    assert post.run("linearity", tmp_path, "--vref", 1.0)["gain_err_pct"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("first, second, worst", [((20, 0.4), (200, -0.6), 200),
                                                   ((20, -0.6), (200, 0.4), 20)])
def test_worst_code_in_either_order(post, tmp_path, first, second, worst):
    # Spikes of known size (measured LSB) at two codes; the larger magnitude is negative in
    # one order and positive in the other.
    vout = LSB * CODES.astype(float)
    for code, size in (first, second):
        vout[code] += size * LSB
    sweep(post, tmp_path, vout)
    r = post.run("linearity", tmp_path, "--vref", VREF)
    assert r["inl_lsb"] == pytest.approx(0.6, rel=1e-6)
    assert r["inl_code"] == worst
    # A spike of s at k gives DNL(k) = s and DNL(k + 1) = -s: the first of the pair is named.
    assert r["dnl_lsb"] == pytest.approx(0.6, rel=1e-6)
    assert r["dnl_code"] == worst


def test_dnl_step_of_known_size(post, tmp_path):
    # One extra step of +0.8 LSB into code 100: the endpoint slope is (247 + 0.8) / 247 LSB.
    vout = LSB * (CODES + 0.8 * (CODES >= 100))
    sweep(post, tmp_path, vout)
    r = post.run("linearity", tmp_path, "--vref", VREF)
    slope = (247 + 0.8) / 247
    assert r["dnl_lsb"] == pytest.approx(1.8 / slope - 1, rel=1e-6)
    assert r["dnl_code"] == 100
    # In ideal LSB, V(k) - line(k) = -0.8 (k - 8) / 247 below code 100 and 0.8 (255 - k) / 247
    # from it on: the largest, 0.8 * 155 / 247, is at code 100; INL divides it by the slope.
    assert r["inl_lsb"] == pytest.approx(0.8 * 155 / 247 / slope, rel=1e-5)
    assert r["inl_code"] == 100


def test_sweep_from_signoff_environment_with_repeated_headers(post, tmp_path):
    # Run as signoff does: from the project's root, folder and vref from the environment;
    # two appended blocks, codes a hair off integers, codes outside 8..255 ignored.
    codes = np.concatenate([CODES, [256, 300]]).astype(float)
    codes[::3] += 0.004
    codes[1::3] -= 0.004
    vout = LSB * np.rint(codes) + 0.25 * LSB * bow(np.rint(codes))
    vout[-2:] = 5.0
    sweep(post, tmp_path, vout, codes=codes, blocks=[100, 158])
    r = post.run("linearity", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VREF": "1.0"})
    assert r.code == 0, r.err
    assert r["inl_lsb"] == pytest.approx(0.25, rel=1e-4)
    assert r["inl_code"] == 90
    assert r["gain_err_pct"] == pytest.approx(0, abs=1e-6)


def test_column_names_are_case_insensitive(post, tmp_path):
    sweep(post, tmp_path, LSB * CODES, names=["V-SWEEP", "V(VOUT)"])
    assert post.run("linearity", tmp_path, "--vref", VREF)["inl_lsb"] == pytest.approx(0, abs=1e-6)


def test_option_overrides_environment(post, tmp_path):
    sweep(post, tmp_path, LSB * CODES)
    r = post.run("linearity", tmp_path, "--vref", 1.0, env={"SIGNOFF_VREF": "2.0"})
    assert r["gain_err_pct"] == pytest.approx(0, abs=1e-6)


# ---- Failures: each must exit non-zero with a message and print no figure. ----

def fails(result, word):
    assert result.code != 0
    assert result.out == ""
    assert word.lower() in result.err.lower(), result.err


def test_missing_file(post, tmp_path):
    fails(post.run("linearity", tmp_path, "--vref", VREF), "missing")


def test_missing_folder(post, tmp_path):
    fails(post.run("linearity", tmp_path / "nowhere", "--vref", VREF), "does not exist")
    fails(post.run("linearity", None, "--vref", VREF), "SIGNOFF_DIR")


def test_missing_vref(post, tmp_path):
    sweep(post, tmp_path, LSB * CODES)
    fails(post.run("linearity", tmp_path), "SIGNOFF_VREF")
    fails(post.run("linearity", tmp_path, env={"SIGNOFF_VREF": "one"}), "not a number")


def test_missing_column(post, tmp_path):
    sweep(post, tmp_path, LSB * CODES, names=["v-sweep", "v(out)"])
    fails(post.run("linearity", tmp_path, "--vref", VREF), "v(vout)")


def test_complex_column_written_twice(post, tmp_path):
    post.write(tmp_path / "linearity.dat", ["v-sweep", "v(vout)", "v(vout)"],
               [CODES, LSB * CODES, 0 * CODES])
    fails(post.run("linearity", tmp_path, "--vref", VREF), "appears 2 times")


@pytest.mark.parametrize("line", ["0.10000000e+03  garbage", "1.0e+02 3.9e-01 7", "1.0e+02",
                                  " 1.0e+02  nan", " 1.0e+02  inf"])
def test_garbled_line(post, tmp_path, line):
    path = sweep(post, tmp_path, LSB * CODES)
    post.replace_line(path, 50, line)
    fails(post.run("linearity", tmp_path, "--vref", VREF), "linearity.dat:50")


def test_header_only_and_empty(post, tmp_path):
    (tmp_path / "linearity.dat").write_text(" v-sweep v(vout)\n")
    fails(post.run("linearity", tmp_path, "--vref", VREF), "no data rows")
    (tmp_path / "linearity.dat").write_text("")
    fails(post.run("linearity", tmp_path, "--vref", VREF), "empty")


def test_no_header(post, tmp_path):
    (tmp_path / "linearity.dat").write_text("".join(f"{k} {k * LSB}\n" for k in CODES))
    fails(post.run("linearity", tmp_path, "--vref", VREF), "header")


def test_missing_code(post, tmp_path):
    keep = CODES != 100
    sweep(post, tmp_path, LSB * CODES[keep], codes=CODES[keep])
    fails(post.run("linearity", tmp_path, "--vref", VREF), "code 100 is present 0 times")


def test_repeated_code(post, tmp_path):
    codes = np.concatenate([CODES, [100]])
    sweep(post, tmp_path, LSB * codes, codes=codes)
    fails(post.run("linearity", tmp_path, "--vref", VREF), "code 100 is present 2 times")


def test_code_off_the_grid(post, tmp_path):
    codes = CODES.astype(float)
    codes[50] += 0.02
    sweep(post, tmp_path, LSB * CODES, codes=codes)
    fails(post.run("linearity", tmp_path, "--vref", VREF), "not within 0.01")


def test_falling_output(post, tmp_path):
    sweep(post, tmp_path, 1.0 - LSB * CODES)
    fails(post.run("linearity", tmp_path, "--vref", VREF), "does not rise")


# ---- --composed: the taps' sweep and the buffer's sweep, read off one another ----------------

def composed(post, folder, vtap, vin, vout, tap_codes=CODES):
    post.write(folder / "lin_tap.dat", ["v-sweep", "v(vtap)"], [tap_codes, vtap])
    post.write(folder / "lin_buf.dat", ["v-sweep", "v(vout)"], [vin, vout])


VIN = np.arange(0.0, 1.02, 0.0005)


def test_composed_buffer_bow(post, tmp_path):
    # Ideal taps; the buffer adds a bow of -0.5 LSB at the input level of code 90 (a
    # parabola in VIN through the levels of codes 8 and 255), and an offset of +1 mV.
    v8, v255 = 8 * LSB, 255 * LSB
    top = ((90 * LSB - v8) * (v255 - 90 * LSB))
    vout = VIN + 0.001 - 0.5 * LSB * (VIN - v8) * (v255 - VIN) / top
    composed(post, tmp_path, CODES * LSB, VIN, vout)
    r = post.run("linearity", tmp_path, "--vref", VREF, "--composed")
    assert r.code == 0, r.err
    # the parabola's largest departure from the endpoint line is at mid-way, code 131.5
    mid = (131 * LSB - v8) * (v255 - 131 * LSB) / top
    assert r["inl_lsb"] == pytest.approx(0.5 * mid, rel=2e-3)
    assert r["offset_mv"] == pytest.approx(1.0, abs=0.05)
    assert r["tap_inl_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_composed_tap_step(post, tmp_path):
    # A buffer with a gain of exactly 1 and taps with one +0.4 LSB step from code 128 on:
    # DNL 0.4 at code 128, both in the taps and at the output.
    vtap = CODES * LSB + 0.4 * LSB * (CODES >= 128)
    composed(post, tmp_path, vtap, VIN, VIN.copy())
    r = post.run("linearity", tmp_path, "--vref", VREF, "--composed")
    assert r.code == 0, r.err
    assert r["dnl_code"] == 128
    # the endpoint slope is LSB * (1 + 0.4/247), so the step reads 1.4 / (1 + 0.4/247) - 1
    assert r["dnl_lsb"] == pytest.approx(1.4 / (1 + 0.4 / 247) - 1, rel=1e-6)
    assert r["tap_inl_lsb"] == pytest.approx(r["inl_lsb"], rel=1e-6)


def test_composed_missing_buffer_file(post, tmp_path):
    post.write(tmp_path / "lin_tap.dat", ["v-sweep", "v(vtap)"], [CODES, CODES * LSB])
    r = post.run("linearity", tmp_path, "--vref", VREF, "--composed")
    assert r.code != 0
    assert "lin_buf.dat" in r.err


def test_composed_buffer_sweep_too_short(post, tmp_path):
    # the buffer's sweep stops below the top taps: refused, not extrapolated
    short = VIN[VIN < 0.9]
    composed(post, tmp_path, CODES * LSB, short, short.copy())
    r = post.run("linearity", tmp_path, "--vref", VREF, "--composed")
    assert r.code != 0
    assert "span" in r.err


def test_composed_buffer_sweep_too_coarse(post, tmp_path):
    coarse = np.arange(0.0, 1.02, 0.005)
    composed(post, tmp_path, CODES * LSB, coarse, coarse.copy())
    r = post.run("linearity", tmp_path, "--vref", VREF, "--composed")
    assert r.code != 0
    assert "steps" in r.err
