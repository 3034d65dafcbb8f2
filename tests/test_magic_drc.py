import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.magic_drc import MagicDrcError, main, parse  # noqa: E402

CASES = ROOT / "tests" / "cases"


def two_bars(path, gap):
    """Two Metal1 bars 0.5 um wide, gap um apart (M1.b asks for 0.18 um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sample")
    for left in (0, 2 + gap):
        cell.shapes(layout.layer(8, 0)).insert(db.DBox(left, 0, left + 2, 0.5))
    layout.write(str(path))
    return path


# PARSING

def test_parse_errors():
    assert parse((CASES / "magic_drc_errors.log").read_text()) == (2, [(2, "Metal1 spacing < 0.18 (M1.b)")])


def test_parse_clean():
    assert parse((CASES / "magic_drc_clean.log").read_text()) == (0, [])


@pytest.mark.parametrize("cut", ["FINISHED\n", "Total DRC errors found: 2\n", "STYLE drc(full)\n"])
def test_parse_truncated(cut):
    text = (CASES / "magic_drc_errors.log").read_text()
    assert cut in text
    with pytest.raises(MagicDrcError):
        parse(text.replace(cut, ""))


@pytest.mark.parametrize("text", [
    "",
    "STYLE drc(full)\nTotal DRC errors found: two\nFINISHED\n",
    "STYLE drc(full)\nTotal DRC errors found: 0\nTotal DRC errors found: 0\nFINISHED\n",
    "STYLE drc(fast)\nTotal DRC errors found: 0\nFINISHED\n",
    "STYLE drc(full)\nTotal DRC errors found: 0\nWHY 1 Metal1 width < 0.16 (M1.a)\nFINISHED\n",
    "STYLE drc(full)\nTotal DRC errors found: 3\nFINISHED\n",
    "ERROR cell guard_core is not in the GDS\nFINISHED\n",
])
def test_parse_garbled(text):
    with pytest.raises(MagicDrcError):
        parse(text)


# RUNNING MAGIC

def test_spacing_error_found(tmp_path, capsys):
    assert main([str(two_bars(tmp_path / "sample.gds", 0.1))]) == 1
    assert "magic drc sample: 2 errors" in capsys.readouterr().out


def test_clean_cell(tmp_path, capsys):
    assert main([str(two_bars(tmp_path / "sample.gds", 0.5))]) == 0
    assert "magic drc sample: 0 errors" in capsys.readouterr().out


def test_missing_cell_fails(tmp_path, capsys):
    assert main([str(two_bars(tmp_path / "sample.gds", 0.1)), "other"]) == 2
    assert "cannot check" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")]) == 2
    assert "cannot check" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    garbled = tmp_path / "sample.gds"
    garbled.write_bytes(b"not a stream file" * 10)
    assert main([str(garbled)]) == 2
    assert "cannot check" in capsys.readouterr().out


def test_missing_magic_fails(tmp_path, capsys, monkeypatch):
    gds = two_bars(tmp_path / "sample.gds", 0.1)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main([str(gds)]) == 2
    assert "cannot check" in capsys.readouterr().out
