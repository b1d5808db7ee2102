# ==============================================================================
# test_rules.py  rule table loader
# ==============================================================================

import tomllib
from pathlib import Path

import pytest

from tables import edited
from tuvex import rules

CASES = Path(__file__).parent / "cases" / "rules" / "edits.toml"
TABLE = rules.DEFAULT_TABLE.read_text()


def load_cases():
    return tomllib.loads(CASES.read_text())["case"]


# ------------------------------------------------------------------------------
# Table as committed
# ------------------------------------------------------------------------------

def test_table_loads():
    table = rules.load()
    t = table.template
    assert table.nm("nsd.1") == 380
    assert table.um("nsd.10b") == pytest.approx(0.07011)
    assert (t.nmos_top, t.pmos_bottom, t.nwell_top, t.hvi_bottom) == (1720, 2480, 4490, -420)
    assert (t.stub_bottom, t.stub_top, t.stub_side) == (315, 495, 505)
    assert t.tracks[0] == 185 and t.tracks[-1] == 3885 and len(t.tracks) == 11


def test_area_rule_has_no_length():
    with pytest.raises(rules.RuleError, match="is an area"):
        rules.load().nm("li.6")


def test_unknown_rule_name():
    with pytest.raises(rules.RuleError, match="rule nokit.1 is not in the table"):
        rules.load().nm("nokit.1")


def test_missing_file(tmp_path):
    with pytest.raises(rules.RuleError, match="does not exist"):
        rules.load(tmp_path / "absent.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(TABLE.replace('[rule."li.1"]', '[rule."li.1"'))
    with pytest.raises(rules.RuleError, match="not valid TOML"):
        rules.load(path)


def test_unknown_section(tmp_path):
    path = tmp_path / "extra.toml"
    path.write_text(TABLE + "\n[rules]\nx = 1\n")
    with pytest.raises(rules.RuleError, match="unknown section rules"):
        rules.load(path)


# ------------------------------------------------------------------------------
# Edited tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", load_cases(), ids=lambda case: case["name"])
def test_edited_table(tmp_path, case):
    path = edited(tmp_path, case)
    if "error" in case:
        with pytest.raises(rules.RuleError) as caught:
            rules.load(path)
        assert case["error"] in str(caught.value)
        return
    table = rules.load(path)
    for field, value in case.get("expect", {}).items():
        assert getattr(table.template, field) == round(value * 1000)
