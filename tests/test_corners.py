# ==============================================================================
# test_corners.py  corner sections of the combined model library
# ==============================================================================

from pathlib import Path

import pytest

from tuvex.spice import corners
from tuvex.spice.corners import CornerError

CASES = Path(__file__).parent / "cases" / "corners"
LIBRARY = CASES / "sky130.lib.spice"


def garbled(tmp_path, old, new):
    """A copy of the test library, with its model files, edited once."""
    for model in ("tt.spice", "ss.spice"):
        (tmp_path / model).write_text((CASES / model).read_text())
    path = tmp_path / "sky130.lib.spice"
    text = LIBRARY.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

def test_tt_and_ss_give_different_includes():
    tt = corners.section("tt", LIBRARY)
    ss = corners.section("ss", LIBRARY)
    assert tt == [".param mc_mm_switch=0", f".include {CASES.absolute() / 'tt.spice'}"]
    assert ss[-1] == f".include {CASES.absolute() / 'ss.spice'}"
    assert tt != ss


def test_missing_corner_section_fails():
    with pytest.raises(CornerError, match="no section ff"):
        corners.section("ff", LIBRARY)


def test_unknown_corner_name_fails():
    with pytest.raises(CornerError, match="not a process corner"):
        corners.section("tt_mm", LIBRARY)


def test_missing_library_fails(tmp_path):
    with pytest.raises(CornerError, match="No such file"):
        corners.section("tt", tmp_path / "sky130.lib.spice")


@pytest.mark.parametrize("old, new, corner, message", [
    (".endl ss\n", "", "ss", "section ss has no .endl"),
    (".endl tt\n", ".endl ss\n", "tt", "closes no open section"),
    (".include ss.spice", ".include ss.spice\nr1 a b 1k", "ss", "cannot parse 'r1 a b 1k'"),
    (".include ss.spice", ".lib other.spice ss", "ss", "cannot parse '.lib other.spice ss'"),
    (".include ss.spice", ".include none.spice", "ss", "none.spice is missing"),
    (".include ss.spice", "", "ss", "includes no model file"),
    ("* Typical corner (tt)", ".param stray=1", "tt", "outside any section"),
    (".lib ss", ".lib tt", "tt", "second section tt"),
])
def test_garbled_library_fails(tmp_path, old, new, corner, message):
    path = garbled(tmp_path, old, new)
    with pytest.raises(CornerError, match=message):
        corners.section(corner, path)


def test_default_library_is_the_combined_one(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert corners.library() == tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def test_library_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CornerError, match="PDK_ROOT"):
        corners.library()


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_cli_writes_the_section(tmp_path):
    out = tmp_path / "corner_ss.spice"
    assert corners.main(["ss", str(out), "--library", str(LIBRARY)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* corner_ss.spice")
    assert lines[2:] == corners.section("ss", LIBRARY)


def test_cli_fails_with_a_message(tmp_path, capsys):
    out = tmp_path / "corner_ss.spice"
    assert corners.main(["ss", str(out), "--library", str(tmp_path / "none.lib")]) == 1
    assert "none.lib" in capsys.readouterr().err
    assert not out.exists()
