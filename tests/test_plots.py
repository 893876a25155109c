"""Tests of post/plots.py: its measures on records with known answers, and whole runs."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from conftest import ROOT, Post

sys.path.insert(0, str(ROOT / "post"))
import plots  # noqa: E402
import table  # noqa: E402

F = np.logspace(0, 8, 81)
VDD = {"typ": 1.2, "slow": 1.08, "fast": 1.32}
PERIOD = 1e-6
T_PD, T_READY = 2e-6, 29.5e-6


def two_pole(f, fu, f2, f1=10.0):
    """|T(fu)| = 1, so the UGF is fu and the phase margin 180 - atan(fu/f1) - atan(fu/f2)."""
    a0 = math.hypot(1, fu / f1) * math.hypot(1, fu / f2)
    return a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def pm_of(fu, f2, f1=10.0):
    return 180 - math.degrees(math.atan(fu / f1)) - math.degrees(math.atan(fu / f2))


def write_loop(folder, levels, poles):
    columns = [[], [], [], []]
    for level in levels:
        t = two_pole(F, *poles(level))
        for column, values in zip(columns, (F, np.full(F.size, level), t.real, t.imag)):
            column.extend(values)
    Post.write(folder / "loop.dat", ["frequency", "vin", "tre", "tim"], columns,
               blocks=[F.size] * len(levels))


def wake_record(path, code, t_pd=T_PD, t_ready=T_READY, currents=None):
    t = np.arange(0, 50e-6 + 1e-12, 20e-9)
    pd = np.where(t < t_pd, 1.2, 0.0)
    ready = np.where(t < t_ready, 0.0, 1.2)
    start = t_ready - 20 * PERIOD
    vout = np.where(t < start, 0.0, code / 256 * (1 - np.exp(-(t - start) / 1e-6)))
    ia, idig = currents if currents else (np.full(t.size, 5e-6), np.full(t.size, 0.2e-6))
    Post.write(path, ["time", "v(vout)", "v(ready)", "v(pd)", "i(vdd)", "i(vref)", "i(vdvdd)"],
               [t, vout, ready, pd, -0.9 * ia, -0.1 * ia, -idig])


def runs_tree(root):
    """A folder of every run make plots leaves, with records of known shape."""
    for bench, corners in (("linearity", plots.CORNERS), ("loop", plots.CORNERS),
                           ("step", plots.CORNERS), ("wake", ("typ",)), ("noise", ("typ",))):
        for corner in corners:
            folder = root / f"{bench}_{corner}" / "spec" / bench / corner
            folder.mkdir(parents=True)
            (root / f"{bench}_{corner}.commit").write_text("0123456789ab\n")
            corner_lines = f".param vdd={VDD[corner]}\n.param vref=1.0\n.param fclk=1000000.0\n"
            if bench in ("linearity", "wake"):
                (folder / "header.spice").write_text(f"* {corner}\n" + corner_lines)
            else:
                (folder / "run.sp").write_text(f"* run at {corner}\n" + corner_lines
                                               + ".include cells.spice\n")
            (folder / "cells.spice").write_text(
                "* buf_in, extracted by Magic\n.subckt buf_in A\n.ends\n"
                "* buf_out, extracted by Magic\n.subckt buf_out A\n.ends\n* rdac\n")
            fill = globals()[f"fill_{bench}"]
            fill(root, folder, corner)
    return root


def fill_linearity(root, folder, corner):
    codes = np.arange(8, 256)
    taps = codes / 256 + 0.5e-3 * np.sin(np.pi * (codes - 8) / 247)
    Post.write(folder / "lin_tap.dat", ["v-sweep", "v(vtap)"], [codes, taps])
    vin = np.arange(0.015, 1.0105, 0.001)
    Post.write(folder / "lin_buf.dat", ["v-sweep", "v(vout)"], [vin, vin + 1e-3])


def fill_loop(root, folder, corner):
    levels = np.round(np.arange(5, int((VDD[corner] - 0.05) * 100 + 1e-6) + 1) / 100, 4)
    write_loop(folder, levels, lambda level: (1e5 * (1 + 0.1 * level), 3e5))


def fill_step(root, folder, corner):
    t = np.arange(0, 40e-6 + 1e-12, 20e-9)
    dstep = np.where(t < 5e-6, 0.0, 1.2)
    vout = 0.25 + np.where(t < 5e-6, 0.0, 0.5 * (1 - np.exp(-(t - 5e-6) / 1e-6)))
    Post.write(folder / "step.dat", ["time", "v(vout)", "v(dstep)"], [t, vout, dstep])


def fill_wake(root, folder, corner):
    for code in (255, 8, "ho"):
        wake_record(folder / f"wake_{code}.dat", 178 if code == "ho" else code)


def fill_noise(root, folder, corner):
    f = np.logspace(1, 6, 101)
    Post.write(folder / "noise.dat", ["frequency", "vout_nv"], [f, 70 * np.sqrt(1 + 1e3 / f)])
    Post.write(folder / "noise_tap.dat", ["frequency", "tap_nv"], [f, 65 * np.sqrt(1 + 1e3 / f)])
    Post.write(folder / "noise_4ktr.dat", ["frequency", "thermal"], [f, np.full(f.size, 65.0)])
    (folder / "run.log").write_text(
        "vn_nv_rthz_1k = 99.0\nvn_uv_rms = 72.1\ntap_thermal_ratio = 1.001\n")


def draw(runs, doc):
    return subprocess.run([sys.executable, str(ROOT / "post" / "plots.py"), str(runs), str(doc)],
                          capture_output=True, text=True, timeout=300)


# LOOP LEVELS

@pytest.mark.parametrize("order", [1, -1])
def test_loop_levels_known_ugf_and_pm_in_either_order(tmp_path, order):
    poles = {0.3: (1e5, 2e5), 0.7: (1.5e5, 6e5)}
    write_loop(tmp_path, list(poles)[::order], lambda level: poles[level])
    levels, ugf, pm = plots.loop_levels(tmp_path)
    assert list(levels) == pytest.approx([0.3, 0.7])
    assert ugf == pytest.approx([1e5, 1.5e5], rel=0.01)
    assert pm == pytest.approx([pm_of(1e5, 2e5), pm_of(1.5e5, 6e5)], abs=0.3)   # 63.4, 76.0 deg


def test_loop_levels_fail_on_a_garbled_row(tmp_path):
    write_loop(tmp_path, [0.3], lambda level: (1e5, 2e5))
    Post.replace_line(tmp_path / "loop.dat", 5, " 1.0e3 0.3 nan 0.1")
    with pytest.raises(table.PostError, match="loop.dat:5"):
        plots.loop_levels(tmp_path)


def test_loop_levels_fail_on_a_missing_record(tmp_path):
    with pytest.raises(table.PostError, match="missing data file .*loop.dat"):
        plots.loop_levels(tmp_path)


# MODES AND CURRENTS

def test_mode_windows_from_ready_and_the_clock_count(tmp_path):
    wake_record(tmp_path / "w.dat", 255)
    data = table.read_table(tmp_path / "w.dat")
    windows = plots.mode_windows(data.column("time"), data.column("v(pd)"),
                                 data.column("v(ready)"), PERIOD, "w.dat")
    assert list(windows) == ["OFF", "BIAS", "SETTLE", "ON"]
    bounds = {mode: (start * 1e6, end * 1e6) for mode, (start, end) in windows.items()}
    assert bounds["OFF"] == pytest.approx((0.0, 3.5), abs=0.011)
    assert bounds["BIAS"] == pytest.approx((3.5, 11.5), abs=0.011)
    assert bounds["SETTLE"] == pytest.approx((11.5, 29.5), abs=0.011)
    assert bounds["ON"] == pytest.approx((29.5, 50.0), abs=0.011)


@pytest.mark.parametrize("t_pd, t_ready, message", [(60e-6, T_READY, "PD falls 0 times"),
                                                     (T_PD, 60e-6, "READY never rises"),
                                                     (T_PD, 20e-6, "before 26 clock periods")])
def test_mode_windows_fail_on_a_record_without_the_sequence(tmp_path, t_pd, t_ready, message):
    wake_record(tmp_path / "w.dat", 255, t_pd=t_pd, t_ready=t_ready)
    data = table.read_table(tmp_path / "w.dat")
    with pytest.raises(table.PostError, match=message):
        plots.mode_windows(data.column("time"), data.column("v(pd)"), data.column("v(ready)"),
                           PERIOD, "w.dat")


def test_window_average_of_a_ramp_and_a_step():
    t = np.linspace(0, 10e-6, 1001)
    assert plots.window_average(t, 2.0 * t, 1.005e-6, 3.005e-6, "ramp") == pytest.approx(4.01e-6)
    step = np.where(t < 4e-6, 1.0, 3.0)
    # 1 for 1 us, then 3 for 3 us, less half a sample of the edge
    assert plots.window_average(t, step, 3e-6, 7e-6, "step") == pytest.approx(2.5, abs=0.01)


@pytest.mark.parametrize("start, end", [(-1e-6, 2e-6), (2e-6, 11e-6), (3e-6, 3.005e-6)])
def test_window_average_fails_outside_the_record_or_on_too_few_samples(start, end):
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(table.PostError):
        plots.window_average(t, t, start, end, "w")


def test_supply_current_is_delivered_current_of_both_names(tmp_path):
    Post.write(tmp_path / "a.dat", ["time", "i(vdd)", "vref#branch"],
               [[0, 1], [-2e-6, -2e-6], [-0.5e-6, -0.5e-6]])
    data = table.read_table(tmp_path / "a.dat")
    assert plots.supply_current(data, "a.dat", "vdd", "vref") == pytest.approx([2.5e-6, 2.5e-6])
    with pytest.raises(table.PostError, match="no column i\\(vdvdd\\)"):
        plots.supply_current(data, "a.dat", "vdvdd")


# RUN FOLDERS

def test_corner_params_and_their_faults(tmp_path):
    (tmp_path / "header.spice").write_text("* slow\n.param vdd=1.08\n.PARAM vref = 1.0\n")
    assert plots.corner_params(tmp_path) == {"vdd": 1.08, "vref": 1.0}
    (tmp_path / "header.spice").write_text(".param vdd=1.08\n")
    with pytest.raises(table.PostError, match="no .param vref"):
        plots.corner_params(tmp_path)
    (tmp_path / "header.spice").write_text(".param vdd=abc\n.param vref=1\n")
    with pytest.raises(table.PostError, match="not a number"):
        plots.corner_params(tmp_path)
    (tmp_path / "header.spice").unlink()
    with pytest.raises(table.PostError, match="missing corner header"):
        plots.corner_params(tmp_path)


def test_corner_params_of_a_deck_run_stop_at_its_cells(tmp_path):
    (tmp_path / "run.sp").write_text("* run at ss, 1.08 V, -20 C\n.temp -20\n.param vdd=1.08\n"
                                     ".param vref=1.0\n.include cells.spice\n.param vdd=5\n")
    assert plots.corner_params(tmp_path) == {"vdd": 1.08, "vref": 1.0}
    (tmp_path / "run.sp").write_text(".param vdd=1.08\n.param vref=1.0\n")
    with pytest.raises(table.PostError, match="no '.include cells.spice'"):
        plots.corner_params(tmp_path)


@pytest.mark.parametrize("text, kind", [
    ("* buf_in, extracted by Magic\n* buf_out, extracted by Magic\n", "extracted"),
    ("* buf_in\n* buf_out\n* rdac\n", "schematic"),
    ("* buf_in, extracted by Magic\n* buf_out\n", None),
    ("* buf_in, extracted by Magic\n* rdac\n", None),
])
def test_netlist_kind(tmp_path, text, kind):
    (tmp_path / "cells.spice").write_text(text)
    if kind is None:
        with pytest.raises(table.PostError):
            plots.netlist_kind(tmp_path)
    else:
        assert plots.netlist_kind(tmp_path) == kind


def test_run_commit_and_printed_figures(tmp_path):
    (tmp_path / "step_typ.commit").write_text("1c4d956ab012+changes\n")
    assert plots.run_commit(tmp_path, "step", "typ") == "1c4d956ab012+changes"
    (tmp_path / "step_typ.commit").write_text("not a commit\n")
    with pytest.raises(table.PostError, match="not a commit"):
        plots.run_commit(tmp_path, "step", "typ")
    (tmp_path / "n.log").write_text("Note: x\nvn_uv_rms = 41.5\nvn_nv_rthz_1k = -3e+2\n")
    figures = plots.printed_figures(tmp_path / "n.log")
    assert figures == {"vn_uv_rms": 41.5, "vn_nv_rthz_1k": -300.0}
    with pytest.raises(table.PostError, match="no tap_thermal_ratio"):
        plots.need(figures, ["vn_uv_rms", "tap_thermal_ratio"], "n.log")


# WHOLE RUNS

def test_every_plot_is_written_small(tmp_path):
    runs = runs_tree(tmp_path / "runs")
    done = draw(runs, tmp_path / "doc")
    assert done.returncode == 0, done.stderr
    names = sorted(p.name for p in (tmp_path / "doc").iterdir())
    assert names == sorted(plots.PLOTS)
    for name in names:
        path = tmp_path / "doc" / name
        assert path.stat().st_size < 100_000
        assert Image.open(path).size == (800, 500)


@pytest.mark.parametrize("damage", [
    "linearity_slow/spec/linearity/slow/lin_buf.dat",
    "loop_fast/spec/loop/fast/loop.dat",
    "step_typ/spec/step/typ/step.dat",
    "wake_typ/spec/wake/typ/wake_8.dat",
    "noise_typ/spec/noise/typ/noise.dat",
    "noise_typ/spec/noise/typ/run.log",
    "loop_slow.commit",
])
@pytest.mark.parametrize("how", ["missing", "garbled"])
def test_a_missing_or_garbled_record_fails_and_names_it(tmp_path, damage, how):
    runs = runs_tree(tmp_path / "runs")
    path = runs / damage
    if how == "missing":
        path.unlink()
    elif path.suffix == ".dat":
        Post.replace_line(path, 3, "1.0 2.0 x")
    elif path.suffix == ".log":
        path.write_text("vn_nv_rthz_1k = 1.0.0\n")
    else:
        path.write_text("\n")
    done = draw(runs, tmp_path / "doc")
    assert done.returncode == 1
    assert Path(damage).name in done.stderr
    assert not (tmp_path / "doc").exists()
