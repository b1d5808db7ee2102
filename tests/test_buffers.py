# ==============================================================================
# test_buffers.py  drawing of the buffer, clock buffer and fill cells
# ==============================================================================

import klayout.db as db
import pytest

from tuvex import layers, rules
from tuvex.layout import cells

TABLE = rules.load()
T = TABLE.template


def drawn(function, *args):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = function(layout, TABLE, *args)
    return layout, cell


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()


def width(layout, cell):
    return cell.bbox_per_layer(layout.layer(*layers.BOUNDARY)).width()


# ------------------------------------------------------------------------------
# Buffers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("function, widths", [
    (cells.buf_1, cells.BUF_WIDTHS),
    (cells.clkbuf_1, cells.CLKBUF_WIDTHS),
])
def test_buffer_sites_and_devices(function, widths):
    layout, cell = drawn(function)
    assert width(layout, cell) == 5 * T.site_width

    # each gate over the diffusion, as wide as the given device
    gates = region(layout, cell, layers.POLY) & region(layout, cell, layers.DIFF)
    nmos = sorted(gate.bbox().height() for gate in gates.each() if gate.bbox().top <= T.well_edge)
    pmos = sorted(gate.bbox().height() for gate in gates.each() if gate.bbox().bottom >= T.well_edge)
    assert nmos == sorted(pair[0] for pair in widths.values())
    assert pmos == sorted(pair[1] for pair in widths.values())


def test_buffer_input_gate_on_a_site_centre():
    layout, cell = drawn(cells.buf_1)
    gates = region(layout, cell, layers.POLY) & region(layout, cell, layers.DIFF)
    first = min(gates.each(), key=lambda gate: gate.bbox().left).bbox()
    assert first.center().x % T.site_width == T.site_width // 2


def test_four_sites_are_too_narrow():
    """Three contact columns and two gates leave no room in 1.92 um."""
    size, gap, length = TABLE.nm("licon.1"), TABLE.nm("licon.11"), TABLE.nm("poly.13")
    diffusion = 3 * size + 4 * gap + 2 * length + 2 * TABLE.nm("licon.5c")
    assert diffusion + 2 * T.diff_inset > 4 * T.site_width
    assert diffusion + 2 * T.diff_inset <= 5 * T.site_width


def test_buffer_with_a_narrow_device_stops_the_drawing():
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ValueError, match="diff/tap.2"):
        cells._buffer(layout, TABLE, "probe", {"in": (415, 420), "out": (750, 1260)})


# ------------------------------------------------------------------------------
# Fill cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sites", [1, 2, 4, 8])
def test_fill_is_the_frame_alone(sites):
    layout, cell = drawn(cells.CELLS[f"tuvex__fill_{sites}"])
    assert cell.name == f"tuvex__fill_{sites}"
    assert width(layout, cell) == sites * T.site_width
    for pair in (layers.DIFF, layers.TAP, layers.POLY, layers.LICON, layers.LI1_PIN):
        assert region(layout, cell, pair).is_empty(), pair
