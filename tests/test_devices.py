# ==============================================================================
# test_devices.py  placement checks of the drawing scripts
# ==============================================================================

import klayout.db as db
import pytest

from tables import edited
from tuvex import rules
from tuvex.layout.__main__ import draw
from tuvex.layout.devices import licon_column, transistor
from tuvex.layout.template import Drawing

TABLE = rules.load()


def drawing():
    layout = db.Layout()
    layout.dbu = 0.001
    return Drawing(layout, "probe", 3, TABLE)


def table_with(tmp_path, rule, value):
    return rules.load(edited(tmp_path, {"rule": rule, "key": "value", "value": value}))


# ------------------------------------------------------------------------------
# Transistor spacing
# ------------------------------------------------------------------------------

def test_transistor_at_licon_11():
    # gate and drain column each exactly 55 nm from the next licon
    transistor(drawing(), 210, 990, 435, 870, 1290)


def test_transistor_gate_just_inside_licon_11():
    with pytest.raises(ValueError, match="licon.11"):
        transistor(drawing(), 210, 990, 430, 870, 1290)


def test_transistor_drain_just_inside_licon_11():
    with pytest.raises(ValueError, match="licon.11"):
        transistor(drawing(), 210, 985, 435, 870, 1290)


def test_transistor_just_narrower_than_diff_tap_2():
    with pytest.raises(ValueError, match="diff/tap.2"):
        transistor(drawing(), 210, 990, 435, 870, 1285)


def test_transistor_source_just_short_of_poly_7(tmp_path):
    # with the table's licon.5c, licon.11 already holds poly.7; a thinner
    # diffusion edge shows the check on its own
    table = table_with(tmp_path, "licon.5c", "0.02")
    layout = db.Layout()
    layout.dbu = 0.001
    d = Drawing(layout, "probe", 3, table)
    transistor(d, 230, 1020, 460, 870, 1290)
    with pytest.raises(ValueError, match="poly.7"):
        transistor(d, 230, 1020, 455, 870, 1290)


def test_licon_column_counts():
    d = drawing()
    assert licon_column(d, 0, 0, 170) == (0, 170)
    assert licon_column(d, 0, 0, 505) == (165, 335)
    assert licon_column(d, 0, 0, 510) == (0, 510)
    with pytest.raises(ValueError, match="no room for a licon"):
        licon_column(d, 0, 0, 165)


# ------------------------------------------------------------------------------
# Tap areas
# ------------------------------------------------------------------------------

def test_tap_stub_at_its_area(tmp_path):
    draw("tuvex__tap_1", table_with(tmp_path, "psd.10b", "0.0774"))


def test_tap_stub_just_under_its_area(tmp_path):
    with pytest.raises(ValueError, match="tap stub area 0.0774 um2 breaks psd.10b"):
        draw("tuvex__tap_1", table_with(tmp_path, "psd.10b", "0.0775"))


def test_implant_island_just_under_its_area(tmp_path):
    with pytest.raises(ValueError, match="NSDM island area 0.2924 um2 breaks n/ psd.10a"):
        draw("tuvex__tap_1", table_with(tmp_path, "n/ psd.10a", "0.2925"))
