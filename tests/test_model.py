"""The real-number model in Icarus with a hand-made parameter file: transfer, slew, wake-up, reading."""

import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT

SOURCES = ["model/tb_model_codes.sv", "model/nutrad_model.sv", "rtl/nutrad_seq.sv"]
KNOWN = ROOT / "tests" / "cases" / "model_known.params"


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_model_codes", "-o",
                           str(folder / "tb.vvp"), *[str(ROOT / s) for s in SOURCES]],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "tb.vvp"


def simulate(testbench, folder, params_text, vref=1.0):
    (folder / "nutrad_model.params").write_text(params_text)
    shutil.copy(testbench, folder / "tb.vvp")
    return subprocess.run(["vvp", "-n", "tb.vvp", f"+vref={vref}", "+fclk=1e6"], cwd=folder,
                          capture_output=True, text=True, timeout=120)


def columns(path):
    return np.loadtxt(path, skiprows=1, unpack=True)


def expected(codes, vref):
    error = np.where(codes <= 16, 0.002, 0.0) + np.where(codes == 100, 0.0005, 0.0)
    vtap = vref * codes / 256 + error * vref
    return -0.002 + 1.01 * vtap


@pytest.mark.parametrize("vref", [1.0, 0.5])
def test_transfer_follows_the_tables(testbench, tmp_path, vref):
    # Codes 8 to 15 take code 16's string error; the string error scales with VREF.
    done = simulate(testbench, tmp_path, KNOWN.read_text(), vref)
    assert done.returncode == 0, done.stdout + done.stderr
    code, vout, change = columns(tmp_path / "model_codes.dat")
    assert np.array_equal(code, np.arange(8, 256))
    assert np.max(np.abs(vout - expected(code, vref))) < 1e-9
    assert np.max(np.abs(change)) < 1e-9


def test_slew_and_wake(testbench, tmp_path):
    done = simulate(testbench, tmp_path, KNOWN.read_text())
    assert done.returncode == 0, done.stdout + done.stderr
    t, vout, dstep = columns(tmp_path / "model_step.dat")
    low, high = expected(np.array([64, 192]), 1.0)
    middle = (vout > low + 0.3 * (high - low)) & (vout < low + 0.7 * (high - low))
    slope = np.polyfit(t[middle], vout[middle], 1)[0]
    assert slope == pytest.approx(1e5, rel=1e-3)

    t, vout, ready, pd, idd = columns(tmp_path / "model_wake.dat")
    fall = t[np.argmax(pd < 0.5)]
    rise = t[np.argmax(ready > 0.5)]
    # synchroniser (to the edge at 5.5 us, then 6.5 us), 8 cycles in BIAS, 18 in SETTLE
    assert rise - fall == pytest.approx(27.5e-6, abs=20e-9)
    assert np.all(idd[pd > 0.5] == pytest.approx(2e-9))
    assert np.all(idd[ready > 0.5] == pytest.approx(8e-6))
    bias = (t > fall + 2e-6) & (t < fall + 7e-6)
    assert np.all(idd[bias] == pytest.approx(4e-6))
    assert np.all(vout[t < fall + 9.4e-6] == 0.0)
    assert vout[-1] == pytest.approx(expected(np.array([255]), 1.0)[0], abs=1e-9)


def without(text, key):
    return "\n".join(line for line in text.splitlines() if not line.startswith(key + " ")) + "\n"


@pytest.mark.parametrize("edit, message", [
    (lambda text: without(text, "ugf_hz"), "no ugf_hz"),
    (lambda text: without(text, "tap 77"), "skip code 77"),
    (lambda text: text.replace("slew_up_v_per_s 1e5", "slew_up_v_per_s 1e5x"), "garbled"),
    (lambda text: text.replace("tap 100 ", "tap 100.5 "), "garbled tap"),
    (lambda text: text.replace("buf 1.2 1.21", "buf 1.2"), "garbled buf"),
    (lambda text: text + "idd_on_a 9e-6\n", "given twice"),
    (lambda text: text + "vos_v 0.001\n", "unknown key"),
    (lambda text: text.replace("tau_clamp_s 5e-7", "tau_clamp_s 0"), "must be positive"),
])
def test_unreadable_parameters_are_fatal(testbench, tmp_path, edit, message):
    done = simulate(testbench, tmp_path, edit(KNOWN.read_text()))
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert not (tmp_path / "model_wake.dat").exists()


def test_missing_parameter_file_is_fatal(testbench, tmp_path):
    shutil.copy(testbench, tmp_path / "tb.vvp")
    done = subprocess.run(["vvp", "-n", "tb.vvp", "+vref=1.0", "+fclk=1e6"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "cannot open the parameter file" in done.stdout + done.stderr
