# ==============================================================================
# test_layout_cli.py  cell build stops on a bad rule table
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from tuvex import rules

ROOT = Path(__file__).resolve().parent.parent
TABLE = rules.DEFAULT_TABLE.read_text()


def build(tmp_path, text, *cells):
    table = tmp_path / "table.toml"
    table.write_text(text)
    out = tmp_path / "gds"
    result = subprocess.run(
        [sys.executable, "-m", "tuvex.layout", "--rules", str(table), "--out", str(out), *cells],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    return result, out


def test_every_cell_is_written(tmp_path):
    result, out = build(tmp_path, TABLE)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == [
        "tuvex__buf_1.gds", "tuvex__clkbuf_1.gds", "tuvex__dff_c2mos_1.gds", "tuvex__dff_tg_1.gds",
        "tuvex__dff_tspc_1.gds", "tuvex__fill_1.gds", "tuvex__fill_2.gds", "tuvex__fill_4.gds", "tuvex__fill_8.gds",
        "tuvex__inv_1.gds", "tuvex__tap_1.gds", "tuvex__tie_1.gds"]


@pytest.mark.parametrize("old, new, message", [
    ('[rule."licon.11"]', '[rule."licon.11x"]', "missing rule licon.11"),
    ("value = 0.17\nabout = \"li1 width\"", "value = 0.171\nabout = \"li1 width\"", "rule li.1"),
    ("value = 0.21\n", "value = 0.21\nspacing = 0.21\n", "unknown key spacing"),
])
def test_bad_table_writes_no_gds(tmp_path, old, new, message):
    assert old in TABLE
    result, out = build(tmp_path, TABLE.replace(old, new, 1))
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists() or not any(out.iterdir())


def test_unknown_cell(tmp_path):
    result, out = build(tmp_path, TABLE, "nokit__inv_1")
    assert result.returncode != 0
    assert "unknown cell nokit__inv_1" in result.stderr
