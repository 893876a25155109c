"""Tests of the post scripts on tables that ngspice itself writes with wrdata."""

import math
import shutil
import subprocess

import numpy as np
import pytest

SETUP = """.control
set wr_singlescale
set wr_vecnames
set appendwrite
"""


# Stand-in decks of ideal parts with a known answer, not blocks of the macro
def ngspice(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr


def test_linearity_from_two_appended_dc_sweeps(post, tmp_path):
    # 1.01 LSB a code, +2 mV, and a bow (k - 8)(255 - k)^2 of 0.75 measured LSB at its top, code 90.
    ngspice(tmp_path, f"""* linearity table
vcode code 0 0
b1 vout 0 v = 0.002 + 1.01/256*v(code) + 0.75*1.01/256*(v(code)-8)*(255-v(code))^2/{82 * 165 ** 2}
r1 vout 0 1meg
{SETUP}dc vcode 0 127 1
wrdata linearity.dat v(vout)
dc vcode 128 255 1
wrdata linearity.dat v(vout)
.endc
.end
""")
    text = (tmp_path / "linearity.dat").read_text()
    assert text.count("v(vout)") == 2                  # the header was written twice
    r = post.run("linearity", tmp_path, "--vref", 1.0)
    assert r.code == 0, r.err
    assert r["inl_lsb"] == pytest.approx(0.75, rel=1e-4)
    assert r["inl_code"] == 90
    assert r["gain_err_pct"] == pytest.approx(1.0, abs=1e-3)
    assert r["offset_mv"] == pytest.approx(2.0, abs=1e-3)


def test_loop_from_ac_blocks(post, tmp_path):
    # T = A0 / ((1 + jf/10 Hz)(1 + jf/200 kHz)) with |T(100 kHz)| = 1 at every level:
    # ugf 100 kHz, PM = 180 - atan(1e4) - atan(0.5) = 63.44 deg.
    a0 = math.hypot(1, 1e4) * math.hypot(1, 0.5)
    levels = " ".join(f"{0.05 + 0.01 * n:.2f}" for n in range(51))
    ngspice(tmp_path, f"""* loop table
vin in 0 dc 0 ac 1
e1 a 0 in 0 {a0}
r1 a b 1meg
c1 b 0 {1 / (2 * math.pi * 1e6 * 10)}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {1 / (2 * math.pi * 1e3 * 2e5)}
{SETUP}foreach lev {levels}
  alter vin dc = $lev
  ac dec 10 1 100meg
  let tre = real(v(d))
  let tim = imag(v(d))
  let vin = real(frequency)*0 + $lev
  wrdata loop.dat vin tre tim
end
.endc
.end
""")
    r = post.run("loop", tmp_path, "--vdd", 0.6)
    assert r.code == 0, r.err
    assert r["ugf_khz"] == pytest.approx(100, rel=0.01)
    assert r["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(1e4) + math.atan(0.5)), abs=0.3)
    assert r["ugf_dev_pct"] == pytest.approx(0, abs=0.1)
    assert r["a0_min_db"] == pytest.approx(20 * math.log10(a0 / math.hypot(1, 0.1)), abs=0.01)


def test_step_from_a_transient(post, tmp_path):
    # 0.25 V to 0.75 V (128 LSB of a 1 V reference) through 1 us of RC: settles in ln(256) us.
    ngspice(tmp_path, f"""* step table
vd dstep 0 pwl(0 0 10u 0 10.001u 1.2)
vs s 0 pwl(0 0.25 10u 0.25 10.001u 0.75)
r1 s vout 1k
c1 vout 0 1n
{SETUP}tran 10n 60u 0 20n
wrdata step.dat v(vout) v(dstep)
.endc
.end
""")
    t = np.loadtxt(tmp_path / "step.dat", skiprows=1)[:, 0]
    assert np.ptp(np.diff(t)) > 0                        # ngspice's steps are uneven
    r = post.run("step", tmp_path, "--vref", 1.0)
    assert r.code == 0, r.err
    assert r["settle_us"] == pytest.approx(math.log(256), abs=0.02)
    assert r["step_mv"] == pytest.approx(500, abs=0.1)
