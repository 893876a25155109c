"""benches/decks.py: reading a post script's figures, and running a tool into its log."""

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


def test_tool_output_goes_to_its_log(tmp_path):
    python = sys.executable
    decks.run_tool([python, "-c", "print('first')"], tmp_path, "tool.log")
    decks.run_tool([python, "-c", "print('second')"], tmp_path, "tool.log", append=True)
    assert (tmp_path / "tool.log").read_text().split() == ["first", "second"]
    decks.run_tool([python, "-c", "print('third')"], tmp_path, "tool.log")
    assert (tmp_path / "tool.log").read_text().split() == ["third"]


def test_failing_tool_raises(tmp_path):
    with pytest.raises(decks.DeckError, match="exited with 3"):
        decks.run_tool([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, "tool.log")


def test_missing_tool_raises(tmp_path):
    with pytest.raises(decks.DeckError, match="not on PATH"):
        decks.run_tool(["nutrad-no-such-tool"], tmp_path, "tool.log")
