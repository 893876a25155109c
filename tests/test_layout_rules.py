"""Tests of layout/rules.py on small GDS files drawn here."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


def gds(path, shapes, tops=1):
    """Write boxes [(layer, x1, y1, x2, y2) in um] into one top cell (or several)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for extra in range(1, tops):
        layout.create_cell(f"TOP{extra}")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*paths):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, paths)],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def counts(path):
    _, found = rules.check(path)
    return {name: count for name, count, _ in found}


def tie(x, y):
    """A 1 um substrate tie with one contact, lower left at (x, y)."""
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x, y):
    return [("Activ", x, y, x + 1, y + 1)]


# LU.b

@pytest.mark.parametrize("gap, expected", [(19.9, 0), (20.1, 1), (9.9, 0)])
def test_latchup_straight(tmp_path, gap, expected):
    path = gds(tmp_path / "lu.gds", tie(0, 0) + nplus(1 + gap - 1, 0))
    assert counts(path)["LU.b"] == expected


@pytest.mark.parametrize("offset, expected", [(14.0, 0), (14.2, 1)])
def test_latchup_diagonal_is_euclidean(tmp_path, offset, expected):
    # a 0.1 um N+ square whose far corner is 19.94 um (passes) or 20.22 um (fails) from the
    # tie's corner, though both lie within 20 um along x and along y
    x = 1 + offset
    path = gds(tmp_path / "lu.gds", tie(0, 0) + [("Activ", x, x, x + 0.1, x + 0.1)])
    assert counts(path)["LU.b"] == expected


def test_latchup_nearest_of_two_ties(tmp_path):
    # 30 um from the left tie, 15 um from the right one
    shapes = tie(0, 0) + nplus(31, 0) + tie(47, 0)
    assert counts(gds(tmp_path / "a.gds", shapes))["LU.b"] == 0
    assert counts(gds(tmp_path / "b.gds", list(reversed(shapes))))["LU.b"] == 0
    assert counts(gds(tmp_path / "c.gds", tie(0, 0) + nplus(31, 0)))["LU.b"] == 1


def test_latchup_ignores_n_plus_in_a_well_and_needs_a_contacted_tie(tmp_path):
    far = nplus(40, 0)
    in_well = far + [("NWell", 39, -1, 42, 2)]
    assert counts(gds(tmp_path / "a.gds", tie(0, 0) + in_well))["LU.b"] == 0
    uncontacted = [s for s in tie(0, 0) if s[0] != "Cont"] + nplus(5, 0)
    assert counts(gds(tmp_path / "b.gds", uncontacted))["LU.b"] == 1
    tie_in_well = tie(0, 0) + [("NWell", -1, -1, 2, 2)] + nplus(5, 0)
    assert counts(gds(tmp_path / "c.gds", tie_in_well))["LU.b"] == 1


def test_latchup_part_of_a_long_area(tmp_path):
    # a 50 um N+ line with a tie at its left end: the part beyond 20 um is a violation
    path = gds(tmp_path / "lu.gds", tie(0, 0) + [("Activ", 2, 0, 52, 1)])
    _, found = rules.check(path)
    errors = rules.latchup(*rules.load(path))
    assert found[0][1] == 1
    assert errors.bbox().left * 0.001 == pytest.approx(21.0, abs=0.01)


# WIDE-METAL SPACE

def pair(layer, width, space, run, wide_first=True, wide_left=True):
    """A wide line (5 um long) and a 0.2 um neighbour at space, overlapping by run."""
    wide = (layer, 0, 0, width, 5)
    x = width + space
    narrow = (layer, x, 0, x + 0.2, run)
    if not wide_left:
        wide = (layer, 0.2 + space, 0, 0.2 + space + width, 5)
        narrow = (layer, 0, 0, 0.2, run)
    return [wide, narrow] if wide_first else [narrow, wide]


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("layer, rule, width, space, run, expected", [
    ("Metal1", "M1.e", 0.31, 0.21, 1.5, 1),
    ("Metal1", "M1.e", 0.31, 0.23, 1.5, 0),
    ("Metal1", "M1.e", 0.29, 0.19, 1.5, 0),    # not wide
    ("Metal1", "M1.e", 0.31, 0.19, 0.9, 0),    # run too short
    ("Metal2", "M2.e", 0.40, 0.23, 1.5, 1),
    ("Metal2", "M2.e", 0.40, 0.25, 1.5, 0),
    ("Metal2", "M2.e", 0.38, 0.23, 1.5, 0),    # Metal1's threshold is not Metal2's
])
def test_wide_space(tmp_path, layer, rule, width, space, run, expected, wide_first, wide_left):
    path = gds(tmp_path / "w.gds", pair(layer, width, space, run, wide_first, wide_left))
    assert counts(path)[rule] == expected


@pytest.mark.parametrize("n", [3, 4, 5])
def test_wide_space_upper_metals(tmp_path, n):
    found = counts(gds(tmp_path / "w.gds", pair(f"Metal{n}", 0.40, 0.23, 1.5)))
    assert found[f"M{n}.e"] == 1
    assert sum(found.values()) == 1


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal3", "M3.f")])
@pytest.mark.parametrize("space, run, expected", [(0.5, 11, 1), (0.65, 11, 0), (0.5, 9, 0)])
def test_ten_micron_rule(tmp_path, layer, rule, space, run, expected):
    shapes = [(layer, 0, 0, 11, 12), (layer, 11 + space, 0, 11.5 + space, run)]
    found = counts(gds(tmp_path / "w.gds", shapes))
    assert found[rule] == expected
    assert found[rule.replace(".f", ".e")] == 0


@pytest.mark.parametrize("space, run, expected", [(4.9, 60, 1), (5.1, 60, 0), (4.9, 45, 0)])
def test_top_metal_two(tmp_path, space, run, expected):
    shapes = [("TopMetal2", 0, 0, 6, 70), ("TopMetal2", 6 + space, 0, 8 + space, run)]
    assert counts(gds(tmp_path / "w.gds", shapes))["TM2.bR"] == expected


def test_notch_of_one_wide_shape(tmp_path):
    # a U of 0.5 um arms, 0.2 um apart over 3 um: one polygon, one violation
    shapes = [("Metal2", 0, 0, 1.2, 0.5), ("Metal2", 0, 0, 0.5, 3.5),
              ("Metal2", 0.7, 0, 1.2, 3.5)]
    assert counts(gds(tmp_path / "w.gds", shapes))["M2.e"] == 1


# THE SCRIPT

def test_clean_file_passes(tmp_path):
    path = gds(tmp_path / "ok.gds", tie(0, 0) + nplus(10, 0) + pair("Metal1", 0.4, 0.3, 2))
    code, out, _ = run(path)
    assert code == 0
    assert "LU.b ok" in out and "M1.e ok" in out


def test_violation_fails(tmp_path):
    good = gds(tmp_path / "ok.gds", tie(0, 0) + nplus(10, 0))
    bad = gds(tmp_path / "bad.gds", tie(0, 0) + nplus(30, 0))
    code, out, _ = run(good, bad)
    assert code == 1
    assert "bad.gds: LU.b 1 violations" in out


def test_missing_file_fails(tmp_path):
    code, _, err = run(tmp_path / "none.gds")
    assert code == 1 and "none.gds" in err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    code, _, err = run(path)
    assert code == 1 and "garbled.gds" in err


def test_two_top_cells_fail(tmp_path):
    code, _, err = run(gds(tmp_path / "two.gds", nplus(0, 0), tops=2))
    assert code == 1 and "2 top cells" in err


def test_no_file_given():
    assert run()[0] == 2
