# ==============================================================================
# test_flops.py  device chains and routing of the flip-flops
# ==============================================================================

import klayout.db as db
import pytest

from tuvex import layers, rules
from tuvex.layout import flops
from tuvex.layout.flops import Chain, Gate, RAIL, Strip
from tuvex.layout.template import Drawing

TABLE = rules.load()
T = TABLE.template


def drawing(sites=12):
    layout = db.Layout()
    layout.dbu = 0.001
    return Drawing(layout, "probe", sites, TABLE)


def region(d, pair):
    return db.Region(d.cell.begin_shapes_rec(d.layout.layer(*pair))).merged()


def chain(*widths):
    """A chain of plain inverter gates of the given (NMOS, PMOS) widths."""
    gates = [Gate(f"g{k}", "A", "A", n, p) for k, (n, p) in enumerate(widths)]
    return Chain([RAIL] + ["X"] * len(gates), gates)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def test_steps_in_both_orders():
    narrow, wide = Gate("a", "A", "A", 420, 420), Gate("b", "B", "B", 420, 840)
    assert flops._steps(narrow, narrow) is None
    assert flops._steps(narrow, wide) == "right"
    assert flops._steps(wide, narrow) == "left"


def test_opposite_steps_stop_the_drawing():
    n_wide, p_wide = Gate("a", "A", "A", 630, 420), Gate("b", "B", "B", 420, 840)
    with pytest.raises(ValueError, match="opposite"):
        flops._steps(n_wide, p_wide)


def test_gate_pitch_over_a_plain_column():
    d = drawing()
    row = chain((420, 420), (420, 420))
    flops.place(TABLE, row, 200)
    assert row.gates[1].x - row.gates[0].x == 780
    assert row.columns[1] - (row.gates[0].x + 500) == 55


@pytest.mark.parametrize("widths", [((420, 420), (420, 840)), ((420, 840), (420, 420))])
def test_gate_pitch_over_a_stepped_column(widths):
    d = drawing()
    row = chain(*widths)
    flops.place(TABLE, row, 200)
    left, right = row.gates
    assert right.x - left.x == 500 + 75 + 250

    # the column keeps licon.11 to the narrow gate
    narrow = left if left.p_width < right.p_width else right
    column = row.columns[1]
    gap = narrow.x - (column + 170) if narrow is right else column - (narrow.x + 500)
    assert gap == 55


@pytest.mark.parametrize("widths", [((420, 420), (420, 840)), ((420, 840), (420, 420))])
def test_wide_diffusion_stops_short_of_the_narrow_gate(widths):
    d = drawing()
    row = chain(*widths)
    flops.place(TABLE, row, 200)
    wide = 0 if widths[0][1] > widths[1][1] else 1
    narrow = row.gates[1 - wide]
    left, _, right, _ = flops._diffusion(d, row, wide, n_side=False)
    if wide == 0:
        assert narrow.x - right == 75
        assert right - (row.gates[0].x + 500) == 250
    else:
        assert left - (narrow.x + 500) == 75
        assert row.gates[1].x - left == 250


def test_diffusion_5_nm_short_of_poly7_stops_the_drawing():
    d = drawing()
    row = chain((420, 420), (420, 840))
    flops.place(TABLE, row, 200)
    row.gates[1].x -= 5
    with pytest.raises(ValueError, match="poly.7"):
        flops._diffusion(d, row, 1, n_side=False)


def test_narrow_device_stops_the_drawing():
    d = drawing()
    row = chain((415, 420))
    flops.place(TABLE, row, 200)
    with pytest.raises(ValueError, match="diff/tap.2"):
        flops._diffusion(d, row, 0, n_side=True)


def test_chain_contacts_only_the_narrow_side():
    d = drawing()
    row = chain((420, 420), (420, 840))
    flops.place(TABLE, row, 200)
    flops.draw_chain(d, row, {})
    licons = region(d, layers.LICON) & db.Region(db.Box(row.columns[1], T.pmos_bottom,
                                                        row.columns[1] + 170, T.pmos_top))
    assert licons.bbox().bottom >= T.pmos_top - 420 + 40


# ------------------------------------------------------------------------------
# Contacts and routing
# ------------------------------------------------------------------------------

def test_bottom_contact_keeps_licon14_to_the_nmos():
    d = drawing()
    gate = Gate("pass", "CLKB", "CLKI", 420, 420, x=1000)
    pad = flops.bottom_contact(d, gate)
    licon = region(d, layers.LICON).bbox()
    assert T.nmos_bottom - licon.top == 190
    assert pad.y1 == licon.bottom - 80 and pad.y2 == licon.top + 80
    assert licon.center().x == 1250


def test_route_grows_each_strip_over_its_mcon():
    d = drawing()
    first, second = Strip(300, 900, 470, 1300), Strip(1300, 1900, 1470, 2300)
    flops.route(d, 6, [first, second])
    y = T.tracks[6]
    assert (first.y1, first.y2) == (900, y + 85)
    assert (second.y1, second.y2) == (1900, y + 85)
    met1 = region(d, layers.MET1) & db.Region(db.Box(0, 300, d.width, 3700))
    assert met1.bbox() == db.Box(300 - 60, y - 115, 1470 + 60, y + 115)
    assert region(d, layers.MCON).count() == 2 + 2 * 12


# ------------------------------------------------------------------------------
# tuvex__dff_tg_1
# ------------------------------------------------------------------------------

def test_dff_tg_width_and_devices():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = flops.dff_tg_1(layout, TABLE)
    boundary = cell.bbox_per_layer(layout.layer(*layers.BOUNDARY))
    assert boundary.width() == 27 * 480
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*layers.POLY))) & \
        db.Region(cell.begin_shapes_rec(layout.layer(*layers.DIFF)))
    assert gates.merged().count() == 26


def test_dff_tg_refuses_a_device_under_diff_tap_2():
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ValueError, match="diff/tap.2"):
        flops.dff_tg_1(layout, TABLE, {"pass": (415, 420)})


# ------------------------------------------------------------------------------
# Crossed pass gates
# ------------------------------------------------------------------------------

def pass_pair():
    d = drawing()
    pair = Chain(["A", "X", "B"], [Gate("left", "CLKB", "CLKI", 420, 420),
                                   Gate("right", "CLKI", "CLKB", 420, 420)])
    flops.place(TABLE, pair, 300)
    flops.draw_chain(d, pair, {})
    return d, pair.gates


def centre(gate):
    return gate.x + 250


@pytest.mark.parametrize("rising", [True, False])
def test_crossed_pair_contacts(rising):
    d, (left, right) = pass_pair()
    pads = flops.crossed_pair(d, left, right, rising, T.tracks[7])
    z_gate, other = (right, left) if rising else (left, right)
    assert (pads["z"].x1 + pads["z"].x2) // 2 == centre(z_gate)
    assert pads["z"].y1 == T.poly_contact_bottom - 80
    assert (pads["raised"].x1 + pads["raised"].x2) // 2 == centre(other)
    assert (pads["raised"].y1 + pads["raised"].y2) // 2 == T.tracks[7]
    assert (pads["bottom"].x1 + pads["bottom"].x2) // 2 == centre(z_gate)
    assert region(d, layers.LICON).count() >= 3


def test_crossed_pair_bar_keeps_poly2_to_the_nmos_end_cap():
    d, (left, right) = pass_pair()
    flops.crossed_pair(d, left, right, True, T.tracks[7])
    poly = region(d, layers.POLY)
    bar = poly & db.Region(db.Box(centre(left) + 200, 1500, centre(right) - 200, 1900))
    assert bar.bbox().bottom == T.nmos_bottom + 420 + 130 + 210
    assert bar.bbox().height() == 150


@pytest.mark.parametrize("raised_y, fits", [(2150, False), (2155, True), (3045, True), (3050, False)])
def test_raised_contact_limits(raised_y, fits):
    d, (left, right) = pass_pair()
    if fits:
        flops.crossed_pair(d, left, right, True, raised_y)
    else:
        with pytest.raises(ValueError, match="no room"):
            flops.crossed_pair(d, left, right, True, raised_y)


# ------------------------------------------------------------------------------
# Site alignment
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("x, offset, moved", [(240, 0, 240), (241, 0, 720), (100, 475, 245), (0, 865, 335)])
def test_on_centre(x, offset, moved):
    result = flops._on_centre(T, x, offset)
    assert result == moved
    assert (result + offset - 240) % 480 == 0


# ------------------------------------------------------------------------------
# Uncontacted series nodes
# ------------------------------------------------------------------------------

def stack(first, second):
    return Chain([RAIL, None, "X"], [Gate("data", "A", "A", *first), Gate("clock", "B", "C", *second)])


def test_uncontacted_node_puts_the_gates_poly2_apart():
    row = stack((420, 420), (420, 420))
    flops.place(TABLE, row, 200)
    assert row.columns[1] is None
    assert row.gates[1].x - row.gates[0].x == 500 + 210


def test_uncontacted_diffusion_runs_unbroken():
    d = drawing()
    row = stack((840, 840), (840, 840))
    flops.place(TABLE, row, 200)
    flops.draw_chain(d, row, {})
    assert region(d, layers.DIFF).count() == 2
    assert region(d, layers.LICON).count() == 2 * 2 * 2


@pytest.mark.parametrize("first, second", [((420, 420), (420, 840)), ((420, 840), (420, 420))])
def test_uncontacted_node_between_unequal_widths_stops_the_drawing(first, second):
    with pytest.raises(ValueError, match="uncontacted"):
        flops.place(TABLE, stack(first, second), 200)


def test_chain_must_end_in_contacts():
    row = Chain([None, RAIL], [Gate("g", "A", "A", 420, 420)])
    with pytest.raises(ValueError, match="contact columns"):
        flops.place(TABLE, row, 200)


# ------------------------------------------------------------------------------
# Z contact over a wide NMOS half
# ------------------------------------------------------------------------------

def wide_pair(n_width, p_width):
    d = drawing()
    pair = Chain(["A", "X", "B"], [Gate("left", "CLKI", "CLKB", n_width, p_width),
                                   Gate("right", "CLKB", "CLKI", 420, 420)])
    flops.place(TABLE, pair, 300)
    return d, pair.gates


def test_z_contact_stays_on_the_middle_row_for_a_narrow_nmos():
    d, (left, right) = wide_pair(420, 420)
    pads = flops.crossed_pair(d, left, right, False, T.tracks[7])
    assert pads["z"].y1 == T.poly_contact_bottom - 80


def test_z_contact_rises_over_a_wide_nmos_half():
    d, (left, right) = wide_pair(840, 840)
    pads = flops.crossed_pair(d, left, right, False, T.tracks[7])
    licon_bottom = pads["z"].y1 + 80
    assert licon_bottom > T.poly_contact_bottom
    assert licon_bottom - 80 >= T.nmos_bottom + 840 + 130 + 210
    assert T.pmos_top - 840 - (licon_bottom + 170) >= 190


def test_z_contact_without_room_under_the_pmos_stops_the_drawing():
    d, (left, right) = wide_pair(840, 1260)
    with pytest.raises(ValueError, match="Z contact"):
        flops.crossed_pair(d, left, right, False, T.tracks[7])


# ------------------------------------------------------------------------------
# Pins widened to a site centre
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("x1, centre", [(640, 720), (700, 720), (800, 720), (900, 1200)])
def test_pin_reaches_the_nearest_site_centre(x1, centre):
    d = drawing()
    strip = Strip(x1, 1000, x1 + 170, 2000)
    assert flops.to_site(d, strip, 0, 5000) == centre
    assert strip.x1 <= centre - 85 and strip.x2 >= centre + 85
    assert strip.x2 - strip.x1 == max(170, abs(x1 + 85 - centre) + 170)


def test_pin_with_no_site_centre_in_reach_stops_the_drawing():
    d = drawing()
    with pytest.raises(ValueError, match="no site centre"):
        flops.to_site(d, Strip(760, 1000, 930, 2000), 760, 1130)


# ------------------------------------------------------------------------------
# tuvex__dff_c2mos_1
# ------------------------------------------------------------------------------

def c2mos():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, flops.dff_c2mos_1(layout, TABLE)


def test_dff_c2mos_width_and_devices():
    layout, cell = c2mos()
    boundary = cell.bbox_per_layer(layout.layer(*layers.BOUNDARY))
    assert boundary.width() == 27 * 480
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*layers.POLY))) & \
        db.Region(cell.begin_shapes_rec(layout.layer(*layers.DIFF)))
    assert gates.merged().count() == 28


def test_dff_c2mos_pins_hold_two_track_crossings_at_a_site_centre():
    layout, cell = c2mos()
    pins = db.Region(cell.begin_shapes_rec(layout.layer(*layers.LI1_PIN)))
    tracks = {"CLK": (6, 7), "D": (6, 7), "Q": (4, 7)}
    labels = {shape.text.string: shape.text.x for shape in cell.shapes(layout.layer(*layers.LI1_LABEL)).each()
              if shape.is_text()}
    assert set(labels) == set(tracks)
    for name, (low, high) in tracks.items():
        x = labels[name]
        assert (x - 240) % 480 == 0
        for track in (low, high):
            y = T.tracks[track]
            mcon = db.Region(db.Box(x - 85, y - 85, x + 85, y + 85))
            assert (mcon - pins).is_empty(), f"{name} misses track {track} at x {x}"


# ------------------------------------------------------------------------------
# Long gates and split nodes
# ------------------------------------------------------------------------------

def test_gate_length_is_the_minimum_unless_set():
    assert flops.gate_length(TABLE, Gate("g", "A", "A", 420, 420)) == 500
    assert flops.gate_length(TABLE, Gate("g", "A", "A", 420, 420, length=2000)) == 2000


def test_long_gate_widens_its_pitch_and_its_poly():
    d = drawing()
    short, long = chain((420, 420), (420, 420)), chain((420, 420), (420, 420))
    long.gates[0].length = 2000
    flops.place(TABLE, short, 200)
    flops.place(TABLE, long, 200)
    assert (long.gates[1].x - long.gates[0].x) - (short.gates[1].x - short.gates[0].x) == 1500
    flops.draw_chain(d, long, {})
    widths = sorted(shape.bbox().width() for shape in (region(d, layers.POLY) & region(d, layers.DIFF)).each())
    assert widths == [500, 500, 2000, 2000]


def split(n_width=420):
    """Two gates about a column contacted on the PMOS side only."""
    return Chain([RAIL, (None, "QB"), ("QB_N", RAIL)],
                 [Gate("a", "C", "Y", n_width, 420), Gate("b", "Y", "Y", 420, 420)])


def test_split_node_takes_a_strip_on_each_contacted_side():
    d = drawing()
    row = split()
    flops.place(TABLE, row, 200)
    strips = {}
    flops.draw_chain(d, row, strips)
    assert set(strips) == {"QB", "QB_N"}
    assert strips["QB"].y1 > T.pmos_bottom - 100 and strips["QB_N"].y2 < T.nmos_top + 100
    assert row.columns[1] is not None
    # the NMOS diffusion runs unbroken through the column with no contact
    assert region(d, layers.DIFF).count() == 2


def test_split_node_uncontacted_side_between_unequal_widths_stops_the_drawing():
    d = drawing()
    row = split(630)
    flops.place(TABLE, row, 200)
    with pytest.raises(ValueError, match="uncontacted"):
        flops.draw_chain(d, row, {})


def test_gate_with_no_pmos_draws_no_pmos_and_no_step():
    d = drawing()
    row = Chain([RAIL, "X", None, RAIL], [Gate("a", "A", "A", 420, 840), Gate("b", "B", "B", 420, 0),
                                          Gate("c", "C", "C", 420, 0)])
    flops.place(TABLE, row, 200)
    strips = {}
    flops.draw_chain(d, row, strips)
    channels = (region(d, layers.POLY) & region(d, layers.DIFF)).merged()
    assert channels.count() == 4
    pmos = region(d, layers.DIFF) & db.Region(db.Box(0, T.pmos_bottom, 20000, T.pmos_top))
    assert pmos.count() == 1 and pmos.bbox().right == row.columns[1] + 170 + 60
    assert strips["X"].y2 > T.pmos_bottom


def test_chain_must_end_in_contacts_on_both_sides():
    row = Chain([RAIL, ("X", None)], [Gate("g", "A", "A", 420, 420)])
    with pytest.raises(ValueError, match="contact columns"):
        flops.place(TABLE, row, 200)


# ------------------------------------------------------------------------------
# tuvex__dff_tspc_1
# ------------------------------------------------------------------------------

def tspc():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, flops.dff_tspc_1(layout, TABLE)


def test_dff_tspc_width_devices_and_keepers():
    layout, cell = tspc()
    boundary = cell.bbox_per_layer(layout.layer(*layers.BOUNDARY))
    assert boundary.width() == 36 * 480
    gates = (db.Region(cell.begin_shapes_rec(layout.layer(*layers.POLY))) &
             db.Region(cell.begin_shapes_rec(layout.layer(*layers.DIFF)))).merged()
    assert gates.count() == 28
    lengths = sorted(shape.bbox().width() for shape in gates.each() if shape.bbox().width() > 500)
    assert lengths == [1300, 1300, 2000, 2000, 2000]


def test_dff_tspc_pins_sit_on_site_centres():
    layout, cell = tspc()
    labels = {shape.text.string: shape.text.x for shape in cell.shapes(layout.layer(*layers.LI1_LABEL)).each()
              if shape.is_text()}
    assert set(labels) == {"CLK", "D", "Q"}
    assert all((x - 240) % 480 == 0 for x in labels.values())
