"""benches/decks.py's reading of a post script's figures, with stand-in post scripts."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402


@pytest.fixture
def fake_root(tmp_path, monkeypatch):
    (tmp_path / "post").mkdir()
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    return tmp_path


def write_post(root, body):
    (root / "post" / "fake.py").write_text(body)


def test_figures_read_with_their_values(fake_root, capsys):
    write_post(fake_root, 'print("code_ho = 130")\nprint("vin_ho_v = -0.5")\n')
    assert decks.post("fake") == {"code_ho": 130.0, "vin_ho_v": -0.5}
    assert "code_ho = 130" in capsys.readouterr().out


def test_garbled_line_fails_and_passes_nothing_on(fake_root, capsys):
    write_post(fake_root, 'print("code_ho = 130")\nprint("code_ho = none")\n')
    with pytest.raises(decks.DeckError, match="no figure"):
        decks.post("fake")
    assert capsys.readouterr().out == ""


def test_failing_post_script_fails(fake_root):
    write_post(fake_root, 'import sys\nsys.exit(3)\n')
    with pytest.raises(decks.DeckError, match="failed"):
        decks.post("fake")


def test_missing_post_script_fails(fake_root):
    with pytest.raises(decks.DeckError):
        decks.post("absent")
