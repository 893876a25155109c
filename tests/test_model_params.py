"""Tests of benches/model_params.py on records of known slew, pole, clamp and currents."""

import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import decks  # noqa: E402
import model_params as mp  # noqa: E402

table = mp.table

US = 1e-6
LSB = 1.0 / 256
FULL, HIGH, LOW, SMALL = 255 * LSB, 192 * LSB, 64 * LSB, 196 * LSB
DELAY = 0.1 * US            # from a code edge to the start of VOUT's move
SLEW_UP, SLEW_DOWN = 0.2e6, 0.25e6
TAU_SMALL = 0.25 * US       # UGF 636.6 kHz
TAU_CLAMP = 0.4 * US

# Supply current through the modes: a 1 uA start and a 9 uA hump in BIAS lie outside the
# windows. Over SETTLE (10 to 20 us) the mean is (8.35 + 60 + 9.95 + 23.7) uA us / 10 us.
CURRENT = [(0, 1e-6), (0.4, 1e-6), (0.5, 3e-9), (2.0, 3e-9), (2.1, 9e-6), (5.9, 9e-6),
           (6.0, 4.7e-6), (10.0, 4.7e-6), (11.0, 12e-6), (16.0, 12e-6), (17.0, 7.9e-6),
           (20.0, 7.9e-6), (20.1, 9.5e-6), (46.0, 9.5e-6), (46.1, 3e-9), (50.0, 3e-9)]
IDD = {"idd_off_a": 3e-9, "idd_bias_a": 4.7e-6, "idd_settle_a": 10.2e-6, "idd_on_a": 7.9e-6}


def deck_names():
    """Column names of the dynamics record: the scale, then the vectors of the deck's wrdata."""
    lines = (ROOT / "benches" / "model_dyn.sp").read_text().splitlines()
    found = [line.split() for line in lines if line.split()[:1] == ["wrdata"]]
    assert len(found) == 1 and found[0][1] == "model_dyn.dat", found
    assert "set wr_singlescale" in lines and "set wr_vecnames" in lines
    return ["time", *found[0][2:]]


NAMES = deck_names()


def ramp(t, start, frm, to, rate):
    end = start + abs(to - frm) / rate
    return np.interp(t, [start, end], [frm, to])


def pole(t, start, frm, to, tau):
    return to + (frm - to) * np.exp(-np.clip(t - start, 0, None) / tau)


def grid(dt=10e-9, stop=50 * US):
    return np.linspace(0, stop, int(round(stop / dt)) + 1)


def dynamics_record(t=None, slew_up=SLEW_UP, slew_down=SLEW_DOWN, tau_small=TAU_SMALL,
                    tau_clamp=TAU_CLAMP, clamp_delay=0.0):
    """VOUT and the supply current as the deck runs: 0 V through OFF and BIAS, up to code 255
    at 10 us, 192 at 20 us, ramps down and up at the two slew rates, a single-pole small step
    to 196, and an exponential fall from the OFF edge at 46 us (plus clamp_delay)."""
    t = grid() if t is None else t
    off = mp.OFF_AGAIN + clamp_delay
    small_start = mp.SMALL_AT + DELAY
    v = np.select(
        [t < mp.CLAMP_FALL, t < 20 * US, t < mp.DOWN_AT, t < mp.UP_AT, t < mp.SMALL_AT, t < off],
        [0.0,
         ramp(t, mp.CLAMP_FALL, 0.0, FULL, 0.2e6),
         ramp(t, 20 * US, FULL, HIGH, 0.3e6),
         ramp(t, mp.DOWN_AT + DELAY, HIGH, LOW, slew_down),
         ramp(t, mp.UP_AT + DELAY, LOW, HIGH, slew_up),
         pole(t, small_start, HIGH, SMALL, tau_small)],
        pole(t, off, pole(off, small_start, HIGH, SMALL, tau_small), 0.0, tau_clamp))
    times, amps = zip(*CURRENT)
    i = np.interp(t, np.array(times) * US, amps)
    return t, v, i


def write_dynamics(post, folder, record=None, names=NAMES):
    t, v, i = dynamics_record() if record is None else record
    by_name = {"time": t, "v(vout)": v, "itot": i}
    return post.write(folder / "model_dyn.dat", names, [by_name[name] for name in names])


def raises_naming(call, *words):
    with pytest.raises(table.PostError) as caught:
        call()
    for word in words:
        assert word.lower() in str(caught.value).lower(), str(caught.value)


# DYNAMICS, KNOWN ANSWERS

def test_the_deck_writes_time_vout_and_the_drawn_current():
    assert NAMES == ["time", "v(vout)", "itot"]
    deck = (ROOT / "benches" / "model_dyn.sp").read_text()
    # ngspice counts a source's current from its + node through it to its - node, so a
    # supply that delivers current reads negative and itot must negate it.
    assert "let itot = -(i(vdd) + i(vref))" in deck


def test_known_dynamics(post, tmp_path):
    values = mp.dynamics(write_dynamics(post, tmp_path))
    assert values["slew_up_v_per_s"] == pytest.approx(SLEW_UP, rel=1e-4)
    assert values["slew_down_v_per_s"] == pytest.approx(SLEW_DOWN, rel=1e-4)
    assert values["ugf_hz"] == pytest.approx(1 / (2 * math.pi * TAU_SMALL), rel=1e-3)
    assert values["tau_clamp_s"] == pytest.approx(TAU_CLAMP, rel=1e-3)
    for name, amps in IDD.items():
        assert values[name] == pytest.approx(amps, rel=1e-6), name
    assert set(values) == set(mp.KEYS[1:])


@pytest.mark.parametrize("up, down", [(0.2e6, 0.3e6), (0.3e6, 0.2e6)])
def test_slew_rates_in_either_order(post, tmp_path, up, down):
    record = dynamics_record(slew_up=up, slew_down=down)
    values = mp.dynamics(write_dynamics(post, tmp_path, record))
    assert values["slew_up_v_per_s"] == pytest.approx(up, rel=1e-4)
    assert values["slew_down_v_per_s"] == pytest.approx(down, rel=1e-4)


@pytest.mark.parametrize("tau", [0.1 * US, 0.3 * US])
def test_ugf_follows_the_pole(post, tmp_path, tau):
    values = mp.dynamics(write_dynamics(post, tmp_path, dynamics_record(tau_small=tau)))
    assert values["ugf_hz"] == pytest.approx(1 / (2 * math.pi * tau), rel=1e-3)


def test_clamp_time_counts_from_the_off_edge(post, tmp_path):
    # A fall that starts 50 ns late reads 50 ns longer.
    record = dynamics_record(tau_clamp=0.2 * US, clamp_delay=0.05 * US)
    values = mp.dynamics(write_dynamics(post, tmp_path, record))
    assert values["tau_clamp_s"] == pytest.approx(0.25 * US, rel=1e-3)


def test_clamp_takes_the_first_crossing_after_the_edge(post, tmp_path):
    # A dip to 0.1 V at 44 us, before the edge, and a bump to 0.5 V at 47.5 us, after the
    # first crossing of 1/e, both cross the level and neither counts.
    t, v, i = dynamics_record()
    v = np.where((t >= 44 * US) & (t <= 44.05 * US), 0.1, v)
    v = np.where((t >= 47.5 * US) & (t <= 47.6 * US), 0.5, v)
    values = mp.dynamics(write_dynamics(post, tmp_path, (t, v, i)))
    assert values["tau_clamp_s"] == pytest.approx(TAU_CLAMP, rel=1e-3)
    assert values["ugf_hz"] == pytest.approx(1 / (2 * math.pi * TAU_SMALL), rel=1e-3)


def test_currents_keep_their_sign(post, tmp_path):
    t, v, i = dynamics_record()
    values = mp.dynamics(write_dynamics(post, tmp_path, (t, v, -i)))
    for name, amps in IDD.items():
        assert values[name] == pytest.approx(-amps, rel=1e-6), name


def test_uneven_time_steps(post, tmp_path):
    # ngspice's own grid: coarse, with dense points after each edge.
    dense = [edge + np.geomspace(1e-9, 2 * US, 200)
             for edge in (mp.DOWN_AT, mp.UP_AT, mp.SMALL_AT, mp.OFF_AGAIN)]
    record = dynamics_record(np.union1d(grid(20e-9), np.concatenate(dense)))
    values = mp.dynamics(write_dynamics(post, tmp_path, record))
    assert values["slew_up_v_per_s"] == pytest.approx(SLEW_UP, rel=1e-3)
    assert values["slew_down_v_per_s"] == pytest.approx(SLEW_DOWN, rel=1e-3)
    assert values["ugf_hz"] == pytest.approx(1 / (2 * math.pi * TAU_SMALL), rel=1e-2)
    assert values["tau_clamp_s"] == pytest.approx(TAU_CLAMP, rel=1e-2)
    for name, amps in IDD.items():
        assert values[name] == pytest.approx(amps, rel=1e-3), name


# DYNAMICS, RECORDS THAT MUST FAIL

def test_missing_record(tmp_path):
    raises_naming(lambda: mp.dynamics(tmp_path / "model_dyn.dat"), "model_dyn.dat")


@pytest.mark.parametrize("names", [["time", "v(vout)"], ["time", "itot"]])
def test_missing_column(post, tmp_path, names):
    lost = ({"v(vout)", "itot"} - set(names)).pop()
    raises_naming(lambda: mp.dynamics(write_dynamics(post, tmp_path, names=names)),
                  "model_dyn.dat", f"no column '{lost}'")


def test_garbled_line(post, tmp_path):
    path = write_dynamics(post, tmp_path)
    post.replace_line(path, 100, " 9.90000000e-07  garbage  3.00000000e-09")
    raises_naming(lambda: mp.dynamics(path), "model_dyn.dat:100")


def test_time_going_back(post, tmp_path):
    t, v, i = dynamics_record()
    t[1000] = t[998]
    raises_naming(lambda: mp.dynamics(write_dynamics(post, tmp_path, (t, v, i))),
                  "model_dyn.dat", "does not increase")


def test_record_cut_before_the_clamp(post, tmp_path):
    record = dynamics_record(grid(stop=45 * US))
    raises_naming(lambda: mp.dynamics(write_dynamics(post, tmp_path, record)),
                  "model_dyn.dat", "stops at")


def test_record_missing_its_start(post, tmp_path):
    # A record from 1 us on holds only the second half of the OFF window.
    t, v, i = dynamics_record()
    keep = t >= 1 * US
    raises_naming(lambda: mp.dynamics(write_dynamics(post, tmp_path, (t[keep], v[keep], i[keep]))),
                  "model_dyn.dat: idd_off_a", "whole window")


def test_too_few_samples_in_a_window(post, tmp_path):
    # Two samples only between 0.5 and 2 us.
    t, v, i = dynamics_record()
    inside = (np.abs(t - 1 * US) < 1e-12) | (np.abs(t - 1.5 * US) < 1e-12)
    keep = (t < 0.5 * US) | (t > 2 * US) | inside
    raises_naming(lambda: mp.dynamics(write_dynamics(post, tmp_path, (t[keep], v[keep], i[keep]))),
                  "model_dyn.dat: idd_off_a", "fewer than 3 samples")


def test_clamp_that_never_pulls_down(post, tmp_path):
    # tau 10 us leaves VOUT at exp(-0.4) of its value at the end of the record.
    record = dynamics_record(tau_clamp=10 * US)
    raises_naming(lambda: mp.dynamics(write_dynamics(post, tmp_path, record)),
                  "model_dyn.dat: clamp", "never crosses")


def test_flat_output(post, tmp_path):
    t, _, i = dynamics_record()
    raises_naming(lambda: mp.dynamics(write_dynamics(post, tmp_path, (t, np.full(t.size, 0.5), i))),
                  "model_dyn.dat: step down", "calls for")


def test_output_that_never_rises(post, tmp_path):
    t, _, i = dynamics_record()
    raises_naming(lambda: mp.dynamics(write_dynamics(post, tmp_path, (t, np.zeros(t.size), i))),
                  "model_dyn.dat", "code 255", "not above 0 V")


def test_step_up_that_never_comes(post, tmp_path):
    # VOUT stays at code 64 with 10 uV of ripple until the small step.
    t, v, i = dynamics_record()
    stuck = (t >= mp.UP_AT) & (t < mp.SMALL_AT)
    v = np.where(stuck, LOW + 10e-6 * np.sin(2 * np.pi * t / (0.3 * US)), v)
    raises_naming(lambda: mp.dynamics(write_dynamics(post, tmp_path, (t, v, i))),
                  "model_dyn.dat: step up", "calls for")


def test_small_step_the_wrong_way(post, tmp_path):
    t, v, i = dynamics_record()
    v = np.where(t >= mp.SMALL_AT, 2 * HIGH - v, v)
    v = np.where(t >= mp.OFF_AGAIN, pole(t, mp.OFF_AGAIN, 2 * HIGH - SMALL, 0.0, TAU_CLAMP), v)
    raises_naming(lambda: mp.dynamics(write_dynamics(post, tmp_path, (t, v, i))),
                  "model_dyn.dat: small step", "calls for")


def test_step_down_that_goes_up(post, tmp_path):
    t, v, i = dynamics_record()
    down = (t >= mp.DOWN_AT) & (t < mp.UP_AT)
    up = (t >= mp.UP_AT) & (t < mp.SMALL_AT)
    v = np.where(down, ramp(t, mp.DOWN_AT + DELAY, HIGH, FULL, 0.25e6), v)
    v = np.where(up, ramp(t, mp.UP_AT + DELAY, FULL, HIGH, 0.2e6), v)
    raises_naming(lambda: mp.dynamics(write_dynamics(post, tmp_path, (t, v, i))),
                  "model_dyn.dat: step down", "calls for")


def test_small_step_that_moves_before_its_code(post, tmp_path):
    # VOUT is at 95 % of the step by 42 us, falls to 5 % by 42.1 us and rises again: it
    # passes 90 % on the way down before it passes 10 %.
    t, v, i = dynamics_record()
    dv = SMALL - HIGH
    early = np.interp(t, np.array([41.98, 42.0, 42.1]) * US,
                      [HIGH, HIGH + 0.95 * dv, HIGH + 0.05 * dv])
    v = np.where((t >= 41.98 * US) & (t <= 42.1 * US), early, v)
    v = np.where((t > 42.1 * US) & (t < mp.OFF_AGAIN),
                 pole(t, 42.1 * US, HIGH + 0.05 * dv, SMALL, TAU_SMALL), v)
    raises_naming(lambda: mp.dynamics(write_dynamics(post, tmp_path, (t, v, i))),
                  "model_dyn.dat: small step", "before 10%")


# TAP TABLE

def bow(codes):
    return 2e-3 * (codes - 8) * (255 - codes) / 123.5 ** 2


def write_taps(post, folder, codes, values=None):
    codes = np.asarray(codes, dtype=float)
    values = LSB * codes + bow(codes) if values is None else values
    return post.write(folder / "lin_tap.dat", ["v-sweep", "v(vtap)"], [codes, values])


@pytest.mark.parametrize("order", [1, -1])
def test_tap_table_in_code_order(post, tmp_path, order):
    codes = np.arange(8, 256)[::order]
    rows = mp.taps(write_taps(post, tmp_path, codes))
    assert [code for code, _ in rows] == list(range(8, 256))
    assert rows[0][1] == pytest.approx(8 * LSB, abs=1e-12)
    assert rows[123][1] == pytest.approx(131 * LSB + 2e-3 * 123 * 124 / 123.5 ** 2, rel=1e-8)
    assert rows[-1][1] == pytest.approx(255 * LSB, abs=1e-12)


def test_sweep_values_round_to_their_code(post, tmp_path):
    codes = np.arange(8, 256) + 0.004 * np.cos(np.arange(248))
    rows = mp.taps(write_taps(post, tmp_path, codes, LSB * np.arange(8, 256)))
    assert rows[92] == (100, pytest.approx(100 * LSB, abs=1e-12))


def test_tap_table_missing_a_code(post, tmp_path):
    codes = [code for code in range(8, 256) if code != 100]
    raises_naming(lambda: mp.taps(write_taps(post, tmp_path, codes)),
                  "lin_tap.dat", "code 100 is missing")


def test_tap_table_ending_short(post, tmp_path):
    raises_naming(lambda: mp.taps(write_taps(post, tmp_path, range(8, 255))),
                  "lin_tap.dat", "code 255 is missing")


def test_tap_code_present_twice(post, tmp_path):
    codes = sorted([*range(8, 256), 77])
    raises_naming(lambda: mp.taps(write_taps(post, tmp_path, codes)), "lin_tap.dat", "code 77")


def test_sweep_value_between_codes(post, tmp_path):
    codes = np.arange(8, 256, dtype=float)
    codes[50] += 0.5
    raises_naming(lambda: mp.taps(write_taps(post, tmp_path, codes)),
                  "lin_tap.dat", "not within 0.01")


def test_tap_record_missing(tmp_path):
    raises_naming(lambda: mp.taps(tmp_path / "lin_tap.dat"), "lin_tap.dat")


def test_tap_column_missing(post, tmp_path):
    codes = np.arange(8, 256)
    path = post.write(tmp_path / "lin_tap.dat", ["v-sweep", "v(vout)"], [codes, LSB * codes])
    raises_naming(lambda: mp.taps(path), "lin_tap.dat", "v(vtap)")


# BUFFER TRANSFER

def write_buffer(post, folder, vin, vout=None, names=("v-sweep", "v(vout)")):
    vin = np.asarray(vin, dtype=float)
    vout = vin + 2e-3 - 0.01 * np.clip(0.05 - vin, 0, None) if vout is None else vout
    return post.write(folder / "lin_buf.dat", list(names), [vin, vout])


def test_buffer_transfer(post, tmp_path):
    vin = 0.015 + 1e-3 * np.arange(986)
    rows = mp.transfer(write_buffer(post, tmp_path, vin))
    assert len(rows) == 986
    assert rows[0] == (pytest.approx(0.015), pytest.approx(0.015 + 2e-3 - 0.01 * 0.035))
    assert rows[-1] == (pytest.approx(1.0), pytest.approx(1.002))


def test_buffer_sweep_that_falls(post, tmp_path):
    vin = 0.015 + 1e-3 * np.arange(986)
    raises_naming(lambda: mp.transfer(write_buffer(post, tmp_path, vin[::-1])),
                  "lin_buf.dat", "does not rise")


def test_buffer_sweep_that_stalls(post, tmp_path):
    vin = 0.015 + 1e-3 * np.arange(986)
    vin[400] = vin[399]
    raises_naming(lambda: mp.transfer(write_buffer(post, tmp_path, vin)),
                  "lin_buf.dat", "does not rise")


def test_buffer_sweep_of_one_point(post, tmp_path):
    raises_naming(lambda: mp.transfer(write_buffer(post, tmp_path, [0.5])), "lin_buf.dat")


def test_buffer_record_missing(tmp_path):
    raises_naming(lambda: mp.transfer(tmp_path / "lin_buf.dat"), "lin_buf.dat")


def test_buffer_column_missing(post, tmp_path):
    vin = 0.015 + 1e-3 * np.arange(10)
    path = write_buffer(post, tmp_path, vin, vin, names=("v-sweep", "v(vin)"))
    raises_naming(lambda: mp.transfer(path), "lin_buf.dat", "v(vout)")


# PARAMETER FILE

VALUES = {"slew_up_v_per_s": 195e3, "slew_down_v_per_s": 276e3, "ugf_hz": 620e3,
          "tau_clamp_s": 0.41e-6, "idd_off_a": 2.88e-9, "idd_bias_a": 4.72e-6,
          "idd_settle_a": 7.85e-6, "idd_on_a": 7.9e-6}


def entries(text):
    """Every line that is not a comment, as its words."""
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]


def test_parameter_text():
    taps = [(code, code / 256 + 1e-4) for code in range(8, 256)]
    buffer = [(0.015, 0.0168), (0.016, 0.0179)]
    text = mp.parameter_text(1.0, VALUES, taps, buffer, "tt")
    lines = entries(text)
    assert lines[0] == ["vref_table_v", "1"]
    assert [words[0] for words in lines[1:9]] == list(mp.KEYS[1:])
    for name, value in (words for words in lines[1:9]):
        assert float(value) == pytest.approx(VALUES[name], rel=1e-9)
    assert lines[9] == ["tap", "8", f"{8 / 256 + 1e-4:.9g}"]
    assert len([words for words in lines if words[0] == "tap"]) == 248
    assert lines[-2:] == [["buf", "0.015", "0.0168"], ["buf", "0.016", "0.0179"]]
    assert all(len(words) == (3 if words[0] in ("tap", "buf") else 2) for words in lines)
    assert "corner tt" in text.splitlines()[0]
    assert text.endswith("\n")


# WHOLE BENCH, DECKS STUBBED

@pytest.fixture
def folder(post, tmp_path, monkeypatch):
    write_dynamics(post, tmp_path)
    write_taps(post, tmp_path, np.arange(8, 256))
    write_buffer(post, tmp_path, 0.015 + 1e-3 * np.arange(986))
    monkeypatch.setattr(mp.decks, "run_all", lambda decks_to_run: tmp_path)
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return tmp_path


def test_parameter_file_written(folder):
    mp.write_params(folder / "nutrad_model.params")
    lines = entries((folder / "nutrad_model.params").read_text())
    values = {words[0]: float(words[1]) for words in lines if words[0] not in ("tap", "buf")}
    assert values["vref_table_v"] == 1.0
    assert values["slew_up_v_per_s"] == pytest.approx(SLEW_UP, rel=1e-4)
    assert values["idd_settle_a"] == pytest.approx(10.2e-6, rel=1e-6)
    assert sum(words[0] == "tap" for words in lines) == 248
    assert sum(words[0] == "buf" for words in lines) == 986


@pytest.mark.parametrize("record", ["model_dyn.dat", "lin_tap.dat", "lin_buf.dat"])
def test_bad_record_stops_the_bench(folder, record):
    (folder / record).write_text("time v(vout)\n0 garbage\n")
    with pytest.raises(decks.DeckError, match=record.replace(".", r"\.")):
        mp.write_params(folder / "nutrad_model.params")
    assert not (folder / "nutrad_model.params").exists()


@pytest.mark.parametrize("vref", ["", "one volt", "nan", "inf", "-1.0", "0"])
def test_vref_must_be_a_positive_number(folder, monkeypatch, vref):
    monkeypatch.setenv("SIGNOFF_VREF", vref)
    with pytest.raises(decks.DeckError, match="SIGNOFF_VREF"):
        mp.write_params(folder / "nutrad_model.params")
    assert not (folder / "nutrad_model.params").exists()
