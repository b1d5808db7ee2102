# ==============================================================================
# cells.py  drawing scripts of the library cells
# ==============================================================================

from tuvex import layers
from tuvex.layout.devices import diffusion_contacts, npc_band, poly_contact, to_rail, transistor
from tuvex.layout.flops import RAIL, Chain, Gate, dff_c2mos_1, dff_tg_1, dff_tspc_1, draw_chain, middle_contact, place, route
from tuvex.layout.template import Drawing


# ------------------------------------------------------------------------------
# Shared placement
# ------------------------------------------------------------------------------

def _columns(d):
    """Left edges of the source and drain licon columns of a one-gate cell."""
    rules = d.rules
    source = d.t.diff_inset + rules.nm("licon.5c")
    drain = d.width - d.t.diff_inset - rules.nm("licon.5c") - rules.nm("licon.1")
    return source, drain


def _gate_x(d, centre):
    return centre - d.rules.nm("poly.13") // 2



# ------------------------------------------------------------------------------
# tuvex__inv_1
# ------------------------------------------------------------------------------

INV_NMOS_W = 750
INV_PMOS_W = 1260


def inv_1(layout, rules):
    d = Drawing(layout, "tuvex__inv_1", 3, rules)
    t = d.t
    source, drain = _columns(d)
    centre = d.site_centres()[1]
    gate = _gate_x(d, centre)
    length = rules.nm("poly.13")
    cap = rules.nm("poly.8")

    # devices
    n_bottom, n_top = t.nmos_bottom, t.nmos_bottom + INV_NMOS_W
    p_bottom, p_top = t.pmos_top - INV_PMOS_W, t.pmos_top
    transistor(d, source, drain, gate, n_bottom, n_top)
    transistor(d, source, drain, gate, p_bottom, p_top)
    d.box(layers.POLY, gate, n_bottom - cap, gate + length, p_top + cap)

    # sources to the rails
    to_rail(d, diffusion_contacts(d, source, n_bottom, n_top), 0)
    to_rail(d, diffusion_contacts(d, source, p_bottom, p_top), t.height)

    # output
    n_drain = diffusion_contacts(d, drain, n_bottom, n_top)
    p_drain = diffusion_contacts(d, drain, p_bottom, p_top)
    right = d.width - t.li_inset
    d.pin("Y", [(drain, n_drain[1], right, p_drain[3])], (d.site_centres()[2], t.tracks[4]))

    # input
    poly_contact(d, centre, t.poly_contact_bottom)
    npc_band(d)
    half = rules.nm("licon.1") // 2
    low, high = d.track_span(5, 6)
    low = min(low, t.poly_contact_bottom - rules.nm("li.5"))
    high = max(high, t.poly_contact_top + rules.nm("li.5"))
    d.pin("A", [(centre - half, low, centre + half, high)], (centre, t.tracks[5]))
    return d.cell


# ------------------------------------------------------------------------------
# tuvex__tap_1
# ------------------------------------------------------------------------------

def tap_1(layout, rules):
    d = Drawing(layout, "tuvex__tap_1", 3, rules, tap=True)
    t = d.t
    size = rules.nm("licon.1")
    left, right = t.stub_side, d.width - t.stub_side
    stub_area = (right - left) * t.tap_stub_height * 1e-6
    island_area = (d.width - 2 * t.island_side) * (t.island_top - t.island_bottom) * 1e-6
    for area, rule, what in ((stub_area, "nsd.10b", "tap stub"), (stub_area, "psd.10b", "tap stub"),
                             (island_area, "n/ psd.10a", "NSDM island"),
                             (island_area, "n/ psd.10b", "PSDM island")):
        if area < rules.um(rule):
            raise ValueError(f"{d.name}: {what} area {area:.4f} um2 breaks {rule}")

    # stubs off both rails, each tied up by a licon and an li1 strap
    centre = d.width // 2
    x = centre - size // 2
    for bottom, top, rail in (
        (t.stub_bottom, t.stub_top, 0),
        (t.mirror(t.stub_top), t.mirror(t.stub_bottom), t.height),
    ):
        d.box(layers.TAP, left, bottom, right, top)
        y = bottom + (t.tap_stub_height - size) // 2
        d.box(layers.LICON, x, y, x + size, y + size)
        extension = rules.nm("li.5")
        to_rail(d, (x, y - extension, x + size, y + size + extension), rail)
    return d.cell


# ------------------------------------------------------------------------------
# tuvex__tie_1
# ------------------------------------------------------------------------------

TIE_W = 420


def tie_1(layout, rules):
    d = Drawing(layout, "tuvex__tie_1", 3, rules)
    t = d.t
    source, drain = _columns(d)
    centres = d.site_centres()
    gate = _gate_x(d, centres[1])
    length = rules.nm("poly.13")
    cap = rules.nm("poly.8")
    size = rules.nm("licon.1")
    half = size // 2
    extension = rules.nm("li.5")
    enclosure = rules.nm("licon.8")

    # NMOS drives LO from VGND, its gate on HI
    n_bottom, n_top = t.nmos_bottom, t.nmos_bottom + TIE_W
    transistor(d, source, drain, gate, n_bottom, n_top)
    to_rail(d, diffusion_contacts(d, source, n_bottom, n_top), 0)
    n_drain = diffusion_contacts(d, drain, n_bottom, n_top)
    hi_contact = n_top + rules.nm("licon.14")
    poly_contact(d, centres[1], hi_contact)
    d.box(layers.POLY, gate, n_bottom - cap, gate + length, hi_contact + size + enclosure)

    # PMOS drives HI from VPWR, its gate on LO; source on the right
    p_bottom, p_top = t.pmos_top - TIE_W, t.pmos_top
    transistor(d, drain, source, gate, p_bottom, p_top)
    to_rail(d, diffusion_contacts(d, drain, p_bottom, p_top), t.height)
    p_drain = diffusion_contacts(d, source, p_bottom, p_top)
    poly_contact(d, centres[1], t.poly_contact_bottom)
    d.box(layers.POLY, gate, t.poly_contact_bottom - enclosure, gate + length, p_top + cap)

    npc_band(d, hi_contact - rules.nm("licon.15"))

    # HI: PMOS drain down the left side to the NMOS gate contact
    left = min(source, centres[0] - half)
    d.pin("HI", [
        (left, hi_contact, source + size, p_drain[3]),
        (left, hi_contact, centres[1] + half + extension, hi_contact + size),
    ], (centres[0], t.tracks[7]))

    # LO: NMOS drain up the right side to the PMOS gate contact
    right = d.width - t.li_inset
    d.pin("LO", [
        (drain, n_drain[1], right, t.poly_contact_top),
        (centres[1] - half - extension, t.poly_contact_bottom, right, t.poly_contact_top),
    ], (centres[2], t.tracks[4]))
    return d.cell


# ------------------------------------------------------------------------------
# tuvex__buf_1 and tuvex__clkbuf_1
# ------------------------------------------------------------------------------

# device widths in nm, (NMOS, PMOS), of the input and the output stage
BUF_WIDTHS = {"in": (420, 420), "out": (750, 1260)}

# The clock buffer's stages are sized so that X rises as late as it falls
# at a 0.1 ns input ramp and a 20 fF load, at both corners.
CLKBUF_WIDTHS = {"in": (420, 1260), "out": (520, 1260)}

# met1 track of the inner net N1, under the A pin's tracks
N1_TRACK = 4


def _buffer(layout, rules, name, widths):
    """X = A in two inverters: A's stage on the left, X's on the right.

    The stages share the rail column between them. N1 runs from the first
    stage's drains to the second stage's gate on met1 over the A pin."""
    t = rules.template
    size, gap = rules.nm("licon.1"), rules.nm("licon.11")
    length, end = rules.nm("poly.13"), rules.nm("licon.5c")
    stages = Chain(["N1", RAIL, "X"], [Gate("in", "A", "A", *widths["in"]),
                                       Gate("out", "N1", "N1", *widths["out"])])

    # A's gate on a site centre
    first = t.diff_inset + end
    first += (t.site_width // 2 - first - size - gap - length // 2) % t.site_width
    right = place(rules, stages, first)
    sites = -(-(right + t.diff_inset) // t.site_width)

    d = Drawing(layout, name, sites, rules)
    strips = {}
    draw_chain(d, stages, strips)
    gates = {gate.name: gate for gate in stages.gates}
    pads = {name: middle_contact(d, gate) for name, gate in gates.items()}
    npc_band(d)

    route(d, N1_TRACK, [strips["N1"], pads["out"]])
    for strip in (strips["N1"], pads["out"]):
        d.box(layers.LI1, *strip.box())

    a = pads["in"]
    a.take(*d.track_span(5, 6))
    d.pin("A", [a.box()], ((a.x1 + a.x2) // 2, t.tracks[5]))
    x = strips["X"]
    d.pin("X", [x.box(), (x.x1, x.y1, d.width - t.li_inset, x.y2)], (d.site_centres()[-1], t.tracks[4]))
    return d.cell


def buf_1(layout, rules):
    return _buffer(layout, rules, "tuvex__buf_1", BUF_WIDTHS)


def clkbuf_1(layout, rules):
    return _buffer(layout, rules, "tuvex__clkbuf_1", CLKBUF_WIDTHS)


# ------------------------------------------------------------------------------
# tuvex__fill_1, _2, _4 and _8
# ------------------------------------------------------------------------------

def _fill(sites):
    """The frame alone: rails, N-well, HVI, HVNTM and implant bands."""
    def fill(layout, rules):
        return Drawing(layout, f"tuvex__fill_{sites}", sites, rules).cell
    fill.__name__ = f"fill_{sites}"
    return fill


CELLS = {
    "tuvex__buf_1": buf_1,
    "tuvex__clkbuf_1": clkbuf_1,
    "tuvex__dff_tg_1": dff_tg_1,
    "tuvex__dff_c2mos_1": dff_c2mos_1,
    "tuvex__dff_tspc_1": dff_tspc_1,
    "tuvex__fill_1": _fill(1),
    "tuvex__fill_2": _fill(2),
    "tuvex__fill_4": _fill(4),
    "tuvex__fill_8": _fill(8),
    "tuvex__inv_1": inv_1,
    "tuvex__tap_1": tap_1,
    "tuvex__tie_1": tie_1,
}
