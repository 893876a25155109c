"""post/crossings.py on run folders laid out as `make crossings` leaves them."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "post" / "crossings.py"

LIMITS = """kind = "models"
[[spec]]
name = "ugf_flat"
figure = "loop.ugf_dev_pct"
max = 20.0
unit = "%"

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 55.0
unit = "deg"
"""

CONFIG = """include = "cfg/a.limits.toml"
[[spec]]
name = "handover_vbs"
figure = "handover.vbs_rev_min_mv"
min = 0.0
unit = "mV"
"""

HANDOVER_LOG = """handover slow temp=85.0 vdd=1.32: vbs_rev_min_mv=88.441, vin_pair2_v=0.78975
row handover_vbs, met on the schematic: 88.4413 mV (at least 0) at slow temp=85.0 vdd=1.32
Not a sign-off. Schematic of bias, buf_in; runs in spec
"""

LOOP_LOG = """loop slow: ugf_dev_pct=25.2, pm_deg=71.1, a0_db_code8=39.7
row ugf_flat, missed on the schematic: 25.2 % (at most 20) at slow
row pm, met on the schematic: 71.1 deg (at least 55) at slow
Not a sign-off. Schematic of bias, buf_in; runs in spec
"""


def write_run(runs, crossing, bench, log, values, status=0, commit="abc123 2027-01-05"):
    folder = runs / crossing
    (folder / bench / "spec").mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.rc").write_text(f"{status}\n")
    (folder / f"{bench}.commit").write_text(commit + "\n")
    (folder / f"{bench}.log").write_text(log)
    table = folder / bench / "spec" / "values.csv"
    table.unlink(missing_ok=True)
    if values is not None:
        table.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in values))


@pytest.fixture
def project(tmp_path):
    (tmp_path / "cfg").mkdir()
    (tmp_path / "cfg" / "a.limits.toml").write_text(LIMITS)
    (tmp_path / "cfg" / "a.toml").write_text(CONFIG)
    runs = tmp_path / "runs"
    write_run(runs, "hot", "handover", HANDOVER_LOG,
              ["handover_vbs,slow temp=85.0 vdd=1.32,88.4413,mV,schematic"])
    deck = runs / "hot" / "handover" / "spec" / "handover" / "slow_temp_85.0_vdd_1.32" / "run.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text("* run at ss, 1.32 V, 85 C, res wcs\n.temp 85.0\n")
    write_run(runs, "cold", "loop", LOOP_LOG,
              ["ugf_flat,slow,25.2,%,schematic", "pm,slow,71.1,deg,schematic"])
    return tmp_path


def run(root, *plan):
    done = subprocess.run([sys.executable, str(SCRIPT), "runs", *plan], cwd=root,
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


PLAN = ("hot=cfg/a.toml --corner slow --at vdd=1.32 --at temp=85:handover",
        "cold=cfg/a.toml --corner slow:loop")


def test_known_table(project):
    code, out, err = run(project, *PLAN)
    assert code == 0, err
    assert ("| hot | handover | vbs_rev_min_mv = 88.441, vin_pair2_v = 0.78975 | "
            "handover_vbs 88.44 mV (>= 0, project): met on the schematic |") in out
    assert ("| cold | loop | ugf_dev_pct = 25.2, pm_deg = 71.1, a0_db_code8 = 39.7 | "
            "ugf_flat 25.2 % (<= 20): missed on the schematic; "
            "pm 71.1 deg (>= 55): met on the schematic |") in out
    assert ("- hot (ss, 1.32 V, 85 C, res wcs): "
            "`signoff sim cfg/a.toml --corner slow --at vdd=1.32 --at temp=85 BENCH`") in out
    assert "- cold (the configuration's corner;" in out
    assert "| cold | loop a0_db_code8 = 39.7, loop a0_db_code255 = no figure |" in out
    assert "from commit abc123" in out and "2027-01-05" in out
    assert "- cold, loop: ugf_flat missed on the schematic." in out
    assert "- hot," not in out


def test_failed_run_is_listed_with_signoff_message(project):
    write_run(project / "runs", "hot", "handover",
              "ERROR: the operating point did not converge\n"
              "row handover_vbs, not measured: 1 of 1 runs gave no value\n", None, status=1)
    code, out, err = run(project, *PLAN)
    assert code == 0, err
    assert "| hot | handover | - | handover_vbs (>= 0, project): not measured |" in out
    assert ("- hot, handover: signoff exited 1, handover_vbs not measured, no figure printed. "
            "signoff printed: ERROR: the operating point did not converge") in out


def test_run_never_started_is_listed(project):
    code, out, err = run(project, *PLAN, "warm=cfg/a.toml --corner typ:step")
    assert code == 0, err
    assert "| warm | step | - | not run |" in out
    assert "- warm, step: not run." in out


@pytest.mark.parametrize("breakage", [
    "missing values", "values header", "values number", "status", "commit", "verdict",
    "two commits", "configuration"])
def test_unreadable_input_fails(project, breakage):
    runs = project / "runs"
    values = runs / "hot" / "handover" / "spec" / "values.csv"
    if breakage == "missing values":
        values.unlink()
    elif breakage == "values header":
        values.write_text("row;where;value\n")
    elif breakage == "values number":
        values.write_text("row,where,value,unit,netlist\nhandover_vbs,slow,8x.4,mV,schematic\n")
    elif breakage == "status":
        (runs / "hot" / "handover.rc").write_text("done\n")
    elif breakage == "commit":
        (runs / "hot" / "handover.commit").write_text("abc123\n")
    elif breakage == "verdict":
        (runs / "hot" / "handover.log").write_text(HANDOVER_LOG.splitlines()[0] + "\n")
    elif breakage == "two commits":
        (runs / "hot" / "handover.commit").write_text("def456 2027-01-05\n")
    elif breakage == "configuration":
        (project / "cfg" / "a.limits.toml").write_text("[[spec]\nname =\n")
    code, out, err = run(project, *PLAN)
    assert code == 1
    assert out == ""
    assert err.startswith("crossings: ")


def test_missing_runs_folder_fails(project):
    code, out, err = run(project.parent, *PLAN)
    assert code == 1 and out == ""
