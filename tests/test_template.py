# ==============================================================================
# test_template.py  frame invariants of every drawn cell
# ==============================================================================

import klayout.db as db
import pytest

from tables import edited
from tuvex import layers, rules
from tuvex.layout.__main__ import draw
from tuvex.layout.cells import CELLS
from tuvex.layout.template import Drawing

TABLE = rules.load()
T = TABLE.template


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()


@pytest.fixture(scope="module", params=sorted(CELLS))
def drawn(request):
    layout = draw(request.param, TABLE)
    cell = layout.cell(request.param)
    width = cell.bbox_per_layer(layout.layer(*layers.BOUNDARY)).width()
    return layout, cell, width


# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

def test_implants_tile_the_cell(drawn):
    layout, cell, width = drawn
    nsdm = region(layout, cell, layers.NSDM)
    psdm = region(layout, cell, layers.PSDM)
    past = T.implant_past_rail
    assert past == 190
    expected = db.Region(db.Box(0, -past, width, T.height + past))
    assert ((nsdm + psdm) ^ expected).is_empty()
    assert (nsdm & psdm).is_empty()


def test_bands_reach_both_side_edges(drawn):
    layout, cell, width = drawn
    for pair, bottom, top in (
        (layers.HVNTM, T.hvntm_bottom, T.hvntm_top),
        (layers.NWELL, T.well_edge, T.nwell_top),
        (layers.HVI, T.hvi_bottom, T.hvi_top),
    ):
        shapes = region(layout, cell, pair)
        assert shapes.bbox().left <= 0 and shapes.bbox().right >= width
        assert shapes.bbox().bottom == bottom and shapes.bbox().top == top
        assert shapes.count() == 1


def test_hvi_encloses_nwell(drawn):
    layout, cell, _ = drawn
    assert (region(layout, cell, layers.NWELL) - region(layout, cell, layers.HVI)).is_empty()


def test_rails(drawn):
    layout, cell, width = drawn
    met1 = region(layout, cell, layers.MET1)
    for y in (0, T.height):
        rail = db.Region(db.Box(0, y - 240, width, y + 240))
        assert (rail - met1).is_empty()


# ------------------------------------------------------------------------------
# Tap islands
# ------------------------------------------------------------------------------

def test_tap_islands():
    layout = draw("tuvex__tap_1", TABLE)
    cell = layout.cell("tuvex__tap_1")
    width = 3 * T.site_width
    p_island = region(layout, cell, layers.PSDM) & db.Region(db.Box(0, -1000, width, T.well_edge))
    n_island = region(layout, cell, layers.NSDM) & db.Region(db.Box(0, T.well_edge, width, 5000))
    assert p_island.bbox() == db.Box(380, 190, width - 380, 620)
    assert n_island.bbox() == db.Box(380, T.height - 620, width - 380, T.height - 190)

    taps = region(layout, cell, layers.TAP)
    for island in (p_island, n_island):
        stub = taps & island
        assert (stub.sized(125) - island).is_empty()
    assert taps.count() == 2
    for tap in taps.each():
        box = tap.bbox()
        assert box.bottom > 0 and box.top < T.height


# ------------------------------------------------------------------------------
# DR2: a PMOS at the window corner keeps its N-well enclosure
# ------------------------------------------------------------------------------

def corner_pmos_uncovered(table):
    t = table.template
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = Drawing(layout, "probe", 3, table)
    nwell = region(layout, drawing.cell, layers.NWELL)
    left, right = t.diff_inset, drawing.width - t.diff_inset
    corners = (
        db.Box(left, t.pmos_top - 420, left + 420, t.pmos_top),
        db.Box(left, t.pmos_bottom, left + 420, t.pmos_bottom + 420),
        db.Box(right - 420, t.pmos_top - 420, right, t.pmos_top),
        db.Box(right - 420, t.pmos_bottom, right, t.pmos_bottom + 420),
    )
    enclosure = table.nm("diff/tap.17")
    return [box for box in corners if not (db.Region(box).sized(enclosure) - nwell).is_empty()]


def test_corner_pmos_keeps_nwell_enclosure():
    assert corner_pmos_uncovered(TABLE) == []


def test_corner_pmos_probe_catches_a_short_well(tmp_path):
    table = rules.load(edited(tmp_path, {"template": "nwell_side", "value": "0.18"}))
    assert table.template.nwell_side == 180
    assert corner_pmos_uncovered(table) == []

    # the loader refuses 0.175, so the probe is shown a frame drawn with it
    object.__setattr__(table.template, "nwell_side", 175)
    assert len(corner_pmos_uncovered(table)) == 4


# ------------------------------------------------------------------------------
# Pin access
# ------------------------------------------------------------------------------

def access_points(layout, cell, width):
    """Per signal pin, the mcon sites that a pin shape holds whole and that
    no internal met1 blocks."""
    pins = region(layout, cell, layers.LI1_PIN)
    half = TABLE.nm("ct.1") // 2
    landing = db.Box(-half - TABLE.nm("m1.5"), -half - TABLE.nm("m1.4"),
                     half + TABLE.nm("m1.5"), half + TABLE.nm("m1.4"))
    rails = db.Region()
    for y in (0, T.height):
        rails.insert(db.Box(0, y - T.met1_rail_half, width, y + T.met1_rail_half))
    internal = region(layout, cell, layers.MET1) - rails
    clearance = TABLE.nm("m1.2") - 1
    points = {}
    for text in cell.shapes(layout.layer(*layers.LI1_LABEL)).each():
        label = text.text
        shape = pins.interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
        held = []
        for x in range(T.site_width // 2, width, T.site_width):
            for y in T.tracks:
                mcon = db.Region(db.Box(x - half, y - half, x + half, y + half))
                pad = db.Region(landing.moved(x, y)).sized(clearance)
                if (mcon - shape).is_empty() and (pad & internal).is_empty():
                    held.append((x, y))
        points[label.string] = held
    return points


def test_every_signal_pin_has_two_access_points(drawn):
    layout, cell, width = drawn
    for pin, held in access_points(layout, cell, width).items():
        assert len(held) >= 2, f"{cell.name} pin {pin} holds {held}"


def probe():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, Drawing(layout, "probe", 3, TABLE)


def test_access_count_of_short_pins():
    layout, drawing = probe()
    low, high = drawing.track_span(4, 5)
    drawing.pin("A", [(155, low, 325, high)], (240, T.tracks[4]))
    drawing.pin("B", [(635, low, 805, high - 5)], (720, T.tracks[4]))
    drawing.pin("C", [(1120, low, 1285, high)], (1200, T.tracks[4]))
    held = access_points(layout, drawing.cell, drawing.width)
    assert held == {"A": [(240, 1665), (240, 2035)], "B": [(720, 1665)], "C": []}


def test_internal_met1_blocks_access_on_its_own_track_only():
    layout, drawing = probe()
    low, high = drawing.track_span(3, 5)
    drawing.pin("A", [(155, low, 325, high)], (240, T.tracks[4]))
    assert access_points(layout, drawing.cell, drawing.width)["A"] == [
        (240, 1295), (240, 1665), (240, 2035)]

    # a run on track 4 ending 140 nm from the landing pad blocks nothing
    y = T.tracks[4]
    drawing.box(layers.MET1, 240 + 145 + 140, y - 115, 1440, y + 115)
    assert len(access_points(layout, drawing.cell, drawing.width)["A"]) == 3

    # 5 nm closer it blocks track 4, and runs on the tracks beside it block nothing
    drawing.box(layers.MET1, 240 + 145 + 135, y - 115, 1440, y + 115)
    for track in (2, 6):
        drawing.box(layers.MET1, 0, T.tracks[track] - 115, 1440, T.tracks[track] + 115)
    assert access_points(layout, drawing.cell, drawing.width)["A"] == [(240, 1295), (240, 2035)]
