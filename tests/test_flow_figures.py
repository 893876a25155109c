"""flow/figures.py on hand-written excerpts of flow/sta.tcl's reports and the routing metrics."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "figures.py"


def run(*paths):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def report(folder, corner, setup, hold):
    """A copy of the case report of CORNER with its two slack lines replaced."""
    lines = (CASES / f"sta_{corner}.rpt").read_text().splitlines()
    lines = [line for line in lines if not line.startswith(("setup_slack_ns", "hold_slack_ns"))]
    lines += [f"setup_slack_ns {setup}", f"hold_slack_ns {hold}"]
    path = folder / f"sta_{corner}.rpt"
    path.write_text("\n".join(lines) + "\n")
    return path


def route(folder, text):
    path = folder / "route.json"
    path.write_text(text)
    return path


# KNOWN ANSWER
def test_case_reports_give_their_figures():
    code, out, err = run(CASES / "sta_slow.rpt", CASES / "sta_fast.rpt", CASES / "route.json")
    assert code == 0, err
    assert out.splitlines() == ["setup_slack_ns = 98.6034", "hold_slack_ns = 0.1955",
                                "route_violations = 0"]


def test_negative_slack_keeps_its_sign(tmp_path):
    slow = report(tmp_path, "slow", "-0.2500", "0.4000")
    fast = report(tmp_path, "fast", "3.0000", "-0.0300")
    code, out, err = run(slow, fast, CASES / "route.json")
    assert code == 0, err
    assert out.splitlines()[:2] == ["setup_slack_ns = -0.2500", "hold_slack_ns = -0.0300"]


def test_route_violations_are_counted(tmp_path):
    metrics = route(tmp_path, '{"detailedroute__route__drc_errors__iter:0": 40,\n'
                              ' "detailedroute__route__drc_errors": 3}\n')
    code, out, err = run(CASES / "sta_slow.rpt", CASES / "sta_fast.rpt", metrics)
    assert code == 0, err
    assert out.splitlines()[2] == "route_violations = 3"


# WORST OF TWO CORNERS
@pytest.mark.parametrize("slow, fast, worst", [
    (("1.5000", "0.3000"), ("2.5000", "0.1000"), ("1.5000", "0.1000")),
    (("2.5000", "0.1000"), ("1.5000", "0.3000"), ("1.5000", "0.1000")),
])
@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_worst_corner_wins_in_either_order(tmp_path, slow, fast, worst, order):
    paths = [report(tmp_path, "slow", *slow), report(tmp_path, "fast", *fast)]
    if order == "fast first":
        paths.reverse()
    code, out, err = run(*paths, CASES / "route.json")
    assert code == 0, err
    assert out.splitlines()[:2] == [f"setup_slack_ns = {worst[0]}", f"hold_slack_ns = {worst[1]}"]


# MISSING OR GARBLED INPUT
def failed(*paths):
    code, out, err = run(*paths)
    assert code != 0
    assert out == ""
    return err


def test_missing_report_fails(tmp_path):
    assert "no report" in failed(CASES / "sta_slow.rpt", tmp_path / "sta_fast.rpt",
                                 CASES / "route.json")


def test_missing_corner_fails():
    assert "fast" in failed(CASES / "sta_slow.rpt", CASES / "route.json")


def test_same_corner_twice_fails():
    assert "twice" in failed(CASES / "sta_slow.rpt", CASES / "sta_slow.rpt", CASES / "route.json")


@pytest.mark.parametrize("setup", ["nan", "INF", "1000000015047466219876688855040.0000", "abc"])
def test_unreadable_or_unconstrained_slack_fails(tmp_path, setup):
    slow = report(tmp_path, "slow", setup, "0.4000")
    failed(slow, CASES / "sta_fast.rpt", CASES / "route.json")


def test_report_cut_before_its_slacks_fails(tmp_path):
    text = (CASES / "sta_slow.rpt").read_text()
    cut = tmp_path / "sta_slow.rpt"
    cut.write_text(text[:text.index("setup_slack_ns")])
    assert "no setup_slack_ns" in failed(cut, CASES / "sta_fast.rpt", CASES / "route.json")


def test_report_without_corner_line_fails(tmp_path):
    text = (CASES / "sta_fast.rpt").read_text().splitlines()[1:]
    bare = tmp_path / "sta_fast.rpt"
    bare.write_text("\n".join(text) + "\n")
    assert "no corner line" in failed(CASES / "sta_slow.rpt", bare, CASES / "route.json")


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__drc_errors__iter:3": 0}\n',
    '{"detailedroute__route__drc_errors": "0"}\n',
    '{"detailedroute__route__drc_errors": -1}\n',
    '{"detailedroute__route__drc_errors": 0,\n',
    "",
])
def test_garbled_route_metrics_fail(tmp_path, text):
    failed(CASES / "sta_slow.rpt", CASES / "sta_fast.rpt", route(tmp_path, text))


def test_missing_route_metrics_fail(tmp_path):
    failed(CASES / "sta_slow.rpt", CASES / "sta_fast.rpt", tmp_path / "route.json")
