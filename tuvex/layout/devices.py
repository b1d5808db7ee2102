# ==============================================================================
# devices.py  transistor and contact pieces, drawn from rules
# ==============================================================================

from tuvex import layers


def licon_column(d, x, y_low, y_high):
    """Licons at x (left edge) spread over y_low..y_high, centred.

    Returns (bottom of the first licon, top of the last)."""
    size, space = d.rules.nm("licon.1"), d.rules.nm("licon.2")
    count = (y_high - y_low + space) // (size + space)
    if count < 1:
        raise ValueError(f"{d.name}: no room for a licon between y {y_low} and {y_high}")
    span = count * size + (count - 1) * space
    start = y_low + (y_high - y_low - span) // 2
    start -= start % 5
    for k in range(count):
        y = start + k * (size + space)
        d.box(layers.LICON, x, y, x + size, y + size)
    return start, start + span


def diffusion_contacts(d, x, y_bottom, y_top, li=True):
    """Licon column on diffusion y_bottom..y_top, with li1 over it.

    Returns the li1 box (x1, y1, x2, y2)."""
    enclosure = d.rules.nm("licon.5a")
    low, high = licon_column(d, x, y_bottom + enclosure, y_top - enclosure)
    extension = d.rules.nm("li.5")
    box = (x, low - extension, x + d.rules.nm("licon.1"), high + extension)
    if li:
        d.box(layers.LI1, *box)
    return box


def transistor(d, x_source, x_drain, gate_x, y_bottom, y_top):
    """Diffusion from the source contact column to the drain column, with a gate.

    x_source and x_drain are the left edges of the two licon columns. The
    gate is drawn only over the diffusion plus its end caps; callers extend it."""
    rules = d.rules
    size = rules.nm("licon.1")
    side = rules.nm("licon.5c")
    length = rules.nm("poly.13")
    left = min(x_source, x_drain) - side
    right = max(x_source, x_drain) + size + side
    _check(d, gate_x - (min(x_source, x_drain) + size) >= rules.nm("licon.11"), "licon.11")
    _check(d, max(x_source, x_drain) - (gate_x + length) >= rules.nm("licon.11"), "licon.11")
    _check(d, gate_x - left >= rules.nm("poly.7"), "poly.7")
    _check(d, right - (gate_x + length) >= rules.nm("poly.7"), "poly.7")
    _check(d, y_top - y_bottom >= rules.nm("diff/tap.2"), "diff/tap.2")
    d.box(layers.DIFF, left, y_bottom, right, y_top)
    cap = rules.nm("poly.8")
    d.box(layers.POLY, gate_x, y_bottom - cap, gate_x + length, y_top + cap)
    return left, right


def poly_contact(d, x_centre, y_bottom):
    """A poly licon on poly that the caller has drawn.

    Returns the licon box."""
    size = d.rules.nm("licon.1")
    x = x_centre - size // 2
    d.box(layers.LICON, x, y_bottom, x + size, y_bottom + size)
    return (x, y_bottom, x + size, y_bottom + size)


def to_rail(d, box, rail_y):
    """Stretch an li1 box to the rail at rail_y."""
    x1, y1, x2, y2 = box
    half = d.t.li_rail_half
    if rail_y < y1:
        d.box(layers.LI1, x1, rail_y - half, x2, y2)
    else:
        d.box(layers.LI1, x1, y1, x2, rail_y + half)


def npc_band(d, bottom=None):
    """NPC across the cell over the middle poly contact row."""
    t = d.t
    d.box(layers.NPC, 0, t.npc_bottom if bottom is None else bottom, d.width, t.npc_top)


def _check(d, holds, rule):
    if not holds:
        raise ValueError(f"{d.name}: device placement breaks {rule}")
