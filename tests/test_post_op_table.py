"""Tests of post/op_table.py on logs written in ngspice's `show` layout."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "post" / "op_table.py"

BLOCK = """operating point at vin = 0.3
 PSP103VA: A simulator independent device loaded with OSDI
     device n.xbuf.xin.xm1p.nsg13 n.xbuf.xout.xmo.nsg13
      model xbuf.xin.xm1p:sg13g2 xbuf.xout.xmo:sg13g2
        ids           1.0e-07           2.0e-06
        vgs              0.29              0.33
        vds              0.05              0.90
       vdss              0.10              0.11
         gm           2.5e-06           4.0e-05

end of operating point
"""


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)


def row(out, device):
    for line in out.splitlines():
        if line.startswith(f"| {device} |"):
            return [c.strip() for c in line.strip("|").split("|")]
    raise AssertionError(f"no row for {device}")


def test_regions_and_margins(tmp_path):
    r = run(tmp_path, BLOCK)
    assert r.returncode == 0, r.stderr
    m1 = row(r.stdout, "xbuf.xin.xm1p")     # vds 50 mV below vdss 100 mV: triode, -50
    mo = row(r.stdout, "xbuf.xout.xmo")     # vds 900 mV over vdss 110 mV: saturated, +790
    assert m1[1] == "100.0" and m1[5] == "-50" and m1[6] == "triode"
    assert mo[1] == "2000.0" and mo[5] == "790" and mo[6] == "saturated"
    assert m1[7] == "25.0" and mo[7] == "20.0"


def test_off_device(tmp_path):
    r = run(tmp_path, BLOCK.replace("1.0e-07", "2.0e-10"))
    assert r.returncode == 0, r.stderr
    assert row(r.stdout, "xbuf.xin.xm1p")[6] == "off"


def test_missing_log(tmp_path):
    r = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True,
                       text=True, cwd=ROOT)
    assert r.returncode != 0 and "does not exist" in r.stderr


def test_garbled_value(tmp_path):
    r = run(tmp_path, BLOCK.replace("0.90", "?????????"))
    assert r.returncode != 0 and "not a number" in r.stderr


def test_short_row(tmp_path):
    r = run(tmp_path, BLOCK.replace("0.29              0.33", "0.29"))
    assert r.returncode != 0 and "values for" in r.stderr


def test_no_section(tmp_path):
    r = run(tmp_path, "nothing here\n")
    assert r.returncode != 0 and "no 'operating point" in r.stderr
