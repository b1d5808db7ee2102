# ==============================================================================
# flops.py  drawing script of the flip-flops
# ==============================================================================

from dataclasses import dataclass, field

from tuvex import layers
from tuvex.layout.devices import diffusion_contacts, npc_band, poly_contact, to_rail
from tuvex.layout.template import Drawing

RAIL = "rail"


# ------------------------------------------------------------------------------
# Placement records
# ------------------------------------------------------------------------------

@dataclass
class Gate:
    """One poly column: an NMOS under a PMOS, on one net or split in two. A
    width of 0 leaves that device out."""

    name: str
    n_net: str
    p_net: str
    n_width: int
    p_width: int
    x: int = 0
    length: int = 0

    @property
    def split(self):
        return self.n_net != self.p_net


def gate_length(rules, gate):
    """Drawn L of a gate in nm, the rule minimum unless the gate sets its own."""
    return gate.length or rules.nm("poly.13")


@dataclass
class Strip:
    """An li1 rectangle that grows to take every mcon placed on it."""

    x1: int
    y1: int
    x2: int
    y2: int

    def take(self, y1, y2):
        self.y1, self.y2 = min(self.y1, y1), max(self.y2, y2)

    def box(self):
        return (self.x1, self.y1, self.x2, self.y2)


@dataclass
class Chain:
    """Diffusion shared by gates, with a contact column between each pair.

    A node of None is an uncontacted series node: the two gates beside it
    stand poly.2 apart on unbroken diffusion, and its column is None. A node
    may also be a pair (NMOS side, PMOS side) of different nets, each of
    which is a strip name, RAIL or None. A side of None then runs its
    diffusion on through the contact column without a contact."""

    nodes: list
    gates: list
    columns: list = field(default_factory=list)


def side_node(node, n_side):
    """The net of a chain node on the NMOS or the PMOS side."""
    if isinstance(node, tuple):
        return node[0] if n_side else node[1]
    return node


# ------------------------------------------------------------------------------
# Chains of devices
# ------------------------------------------------------------------------------

def place(rules, chain, first_column):
    """Column and gate x positions of a chain from its first column.

    Returns the right edge of the chain's diffusion."""
    size, gap = rules.nm("licon.1"), rules.nm("licon.11")
    step_gap = rules.nm("poly.4") + rules.nm("poly.7")
    if any(side_node(node, n_side) is None for node in (chain.nodes[0], chain.nodes[-1])
           for n_side in (True, False)):
        raise ValueError("a chain must end in contact columns")
    chain.columns = []
    x = first_column
    for k, gate in enumerate(chain.gates):
        if chain.nodes[k] is None:
            if _steps(chain.gates[k - 1], gate):
                raise ValueError(f"{chain.gates[k - 1].name} and {gate.name} share an uncontacted "
                                 "node but differ in width")
            chain.columns.append(None)
            gate.x = chain.gates[k - 1].x + gate_length(rules, chain.gates[k - 1]) + rules.nm("poly.2")
        else:
            chain.columns.append(x)
            gate.x = x + size + gap
            if k > 0 and _steps(chain.gates[k - 1], gate) == "right":
                gate.x = max(gate.x, chain.gates[k - 1].x + gate_length(rules, chain.gates[k - 1]) + step_gap)
        following = chain.gates[k + 1] if k + 1 < len(chain.gates) else None
        length = gate_length(rules, gate)
        x = gate.x + length + gap
        if following is not None and _steps(gate, following) == "left":
            x = gate.x + length + step_gap - gap - size
    chain.columns.append(x)
    return x + size + rules.nm("licon.5c")


def _steps(left, right):
    """Which side of a shared column is wider, or None for equal widths. A
    side where either device is left out ends at the column and steps not."""
    n = (right.n_width > left.n_width) - (right.n_width < left.n_width) if left.n_width and right.n_width else 0
    p = (right.p_width > left.p_width) - (right.p_width < left.p_width) if left.p_width and right.p_width else 0
    if n and p and n != p:
        raise ValueError(f"{left.name} and {right.name} step their widths in opposite ways")
    return {1: "right", -1: "left", 0: None}[n or p]


def _diffusion(d, chain, k, n_side):
    """Diffusion box of one device of a chain, stepped where widths differ.

    A device wider than its neighbour stops its diffusion poly.4 short of the
    neighbour's gate, and its own gate then keeps poly.7 from that step."""
    t, rules = d.t, d.rules
    gate = chain.gates[k]
    length = gate_length(rules, gate)
    size, end = rules.nm("licon.1"), rules.nm("licon.5c")

    def width(other):
        return other.n_width if n_side else other.p_width

    if not width(gate):
        return None

    # an uncontacted node runs the diffusion on to the neighbouring gate
    edges = []
    before = gate_length(rules, chain.gates[k - 1]) if k > 0 else 0
    if chain.columns[k] is None or side_node(chain.nodes[k], n_side) is None:
        if width(chain.gates[k - 1]) != width(gate):
            raise ValueError(f"{d.name}: {chain.gates[k - 1].name} and {gate.name} share an "
                             "uncontacted node but differ in width")
        left = chain.gates[k - 1].x + before
    else:
        left = chain.columns[k] - end
        if k > 0 and 0 < width(chain.gates[k - 1]) < width(gate):
            left = chain.gates[k - 1].x + before + rules.nm("poly.4")
        edges.append(gate.x - left)
    if chain.columns[k + 1] is None or side_node(chain.nodes[k + 1], n_side) is None:
        right = chain.gates[k + 1].x
    else:
        right = chain.columns[k + 1] + size + end
        if k + 1 < len(chain.gates) and 0 < width(chain.gates[k + 1]) < width(gate):
            right = chain.gates[k + 1].x - rules.nm("poly.4")
        edges.append(right - gate.x - length)

    for edge in edges:
        if edge < rules.nm("poly.7"):
            raise ValueError(f"{d.name}: {gate.name} breaks poly.7")
    if width(gate) < rules.nm("diff/tap.2"):
        raise ValueError(f"{d.name}: {gate.name} breaks diff/tap.2")
    if n_side:
        return left, t.nmos_bottom, right, t.nmos_bottom + gate.n_width
    return left, t.pmos_top - gate.p_width, right, t.pmos_top


def draw_chain(d, chain, strips):
    """Devices, gate poly and diffusion contacts of one chain.

    Rail columns are strapped to their rails. Every other column is one net
    on both diffusions, joined by an li1 strip that is left in strips, or a
    pair of nets with a strip on each diffusion."""
    t, rules = d.t, d.rules
    cap = rules.nm("poly.8")
    size = rules.nm("licon.1")

    for k, gate in enumerate(chain.gates):
        length = gate_length(rules, gate)
        for n_side in (True, False):
            box = _diffusion(d, chain, k, n_side)
            if box is None:
                continue
            d.box(layers.DIFF, *box)
            d.box(layers.POLY, gate.x, box[1] - cap, gate.x + length, box[3] + cap)
        if not gate.split:
            # a gate with no PMOS ends its neck over the middle contact
            top = t.pmos_top - gate.p_width - cap if gate.p_width else t.poly_contact_top + rules.nm("licon.8a")
            neck(d, gate, t.nmos_bottom + gate.n_width + cap, top)

    # contacts only where both neighbours have diffusion
    for k, (x, net) in enumerate(zip(chain.columns, chain.nodes)):
        if net is None:
            continue
        beside = chain.gates[max(k - 1, 0):k + 1]
        n_widths = [gate.n_width for gate in beside if gate.n_width]
        p_widths = [gate.p_width for gate in beside if gate.p_width]
        if not (n_widths and p_widths):
            # a side with no device beside the column takes no contact
            pair = net if isinstance(net, tuple) else (net, net)
            net = (pair[0] if n_widths else None, pair[1] if p_widths else None)
        n_top = t.nmos_bottom + min(n_widths, default=0)
        p_bottom = t.pmos_top - min(p_widths, default=0)
        if isinstance(net, tuple):
            for n_side, side in zip((True, False), net):
                if side is None:
                    continue
                li = diffusion_contacts(d, x, *((t.nmos_bottom, n_top) if n_side else (p_bottom, t.pmos_top)))
                if side == RAIL:
                    to_rail(d, li, 0 if n_side else t.height)
                else:
                    strips[side] = Strip(x, li[1], x + size, li[3])
            continue
        n_li = diffusion_contacts(d, x, t.nmos_bottom, n_top)
        p_li = diffusion_contacts(d, x, p_bottom, t.pmos_top)
        if net == RAIL:
            to_rail(d, n_li, 0)
            to_rail(d, p_li, t.height)
        else:
            strips[net] = Strip(x, n_li[1], x + size, p_li[3])


# ------------------------------------------------------------------------------
# Gate contacts
# ------------------------------------------------------------------------------

def gate_centre(d, gate):
    return gate.x + gate_length(d.rules, gate) // 2


def neck_span(d, gate):
    """x range of a gate's poly off the diffusion: one licon and its enclosure."""
    half = d.rules.nm("licon.1") // 2 + d.rules.nm("licon.8")
    return gate_centre(d, gate) - half, gate_centre(d, gate) + half


def neck(d, gate, y_bottom, y_top):
    """Poly between a gate's end caps and its contacts, narrower than the gate.

    Gate poly between the diffusions is drawn at contact width rather than
    at L, because at L it runs 55 nm from the next contact column over its
    whole height and couples the clock nets to their neighbours."""
    x1, x2 = neck_span(d, gate)
    d.box(layers.POLY, x1, y_bottom, x2, y_top)


def contact_pad(d, centre, bottom):
    """A poly licon at (centre, bottom) on drawn poly, with its li1 pad."""
    x1, y1, x2, y2 = poly_contact(d, centre, bottom)
    extension = d.rules.nm("li.5")
    return Strip(x1, y1 - extension, x2, y2 + extension)


def middle_contact(d, gate):
    """Poly contact of an unsplit gate between the diffusions, with its li1 pad."""
    return contact_pad(d, gate_centre(d, gate), d.t.poly_contact_bottom)


def bottom_row(d):
    """y range of the poly licons under the NMOS diffusion."""
    top = d.t.nmos_bottom - d.rules.nm("licon.14")
    return top - d.rules.nm("licon.1"), top


def bottom_contact(d, gate):
    """Poly contact of a split gate's NMOS half, under the NMOS diffusion.

    The middle row has room for one poly licon per column, so the NMOS half
    of a transmission gate is contacted below its diffusion instead."""
    rules = d.rules
    bottom, _ = bottom_row(d)
    neck(d, gate, bottom - rules.nm("licon.8a"), d.t.nmos_bottom - rules.nm("poly.8"))
    return contact_pad(d, gate_centre(d, gate), bottom)


def bottom_npc(d, strips):
    enclosure = d.rules.nm("licon.15")
    bottom, top = bottom_row(d)
    left = min(strip.x1 for strip in strips) - enclosure
    right = max(strip.x2 for strip in strips) + enclosure
    d.box(layers.NPC, left, bottom - enclosure, right, top + enclosure)


def crossed_pair(d, left, right, rising, raised_y):
    """Two transmission gates side by side whose clocks cross over.

    One net takes the NMOS of one gate and the PMOS of the other through a
    poly Z under the column between them, so it needs one contact, on the
    middle row of the Z's PMOS column. The other net keeps a contact on
    each half: one under its NMOS and one on its PMOS centred at raised_y,
    well above the Z's bar to keep the two clocks apart. rising runs the Z
    from the left NMOS up to the right PMOS, else from the left PMOS down to
    the right NMOS.

    Returns the pads as a dict: z, raised and bottom."""
    t, rules = d.t, d.rules
    space = rules.nm("poly.2")
    enclosure = rules.nm("licon.8a")
    size = rules.nm("licon.1")
    cap = rules.nm("poly.8")

    n_side, p_side = (left, right) if rising else (right, left)
    bar_bottom = t.nmos_bottom + max(left.n_width, right.n_width) + cap + space
    bar_top = bar_bottom + rules.nm("poly.1a")
    d.box(layers.POLY, neck_span(d, left)[0], bar_bottom, neck_span(d, right)[1], bar_top)
    neck(d, n_side, t.nmos_bottom + n_side.n_width + cap, bar_top)
    neck(d, p_side, bar_bottom, t.pmos_top - p_side.p_width - cap)

    # The Z's own contact sits on the standard middle row, or higher where
    # the PMOS column's own NMOS half is too wide to keep poly.2 below it.
    lowest = max(t.nmos_bottom + p_side.n_width + cap + space, bar_bottom) + enclosure
    if lowest <= t.poly_contact_bottom:
        z = middle_contact(d, p_side)
    else:
        lowest += -lowest % 5
        if t.pmos_top - p_side.p_width - (lowest + size) < rules.nm("licon.14"):
            raise ValueError(f"{d.name}: no room for the Z contact of {p_side.name}")
        z = contact_pad(d, gate_centre(d, p_side), lowest)
        npc = rules.nm("licon.15")
        d.box(layers.NPC, z.x1 - npc, t.npc_bottom, z.x2 + npc, lowest + size + npc)

    # the other PMOS half
    bottom = raised_y - size // 2
    p_bottom = t.pmos_top - n_side.p_width
    if bottom - enclosure - bar_top < space or p_bottom - (bottom + size) < rules.nm("licon.14"):
        raise ValueError(f"{d.name}: no room for the contact of {n_side.name} at y {raised_y}")
    neck(d, n_side, bottom - enclosure, p_bottom - cap)
    raised = contact_pad(d, gate_centre(d, n_side), bottom)
    npc = rules.nm("licon.15")
    d.box(layers.NPC, raised.x1 - npc, t.npc_bottom, raised.x2 + npc, bottom + size + npc)

    # the other NMOS half, contacted below its diffusion
    return {"z": z, "raised": raised, "bottom": bottom_contact(d, p_side)}


# ------------------------------------------------------------------------------
# Met1 routing
# ------------------------------------------------------------------------------

def route(d, track, strips):
    """A met1 run on one track with an mcon on each strip's centre."""
    rules = d.rules
    y = d.t.tracks[track]
    half = rules.nm("ct.1") // 2
    end = rules.nm("m1.5")
    side = rules.nm("m1.4")
    centres = []
    for strip in strips:
        x = (strip.x1 + strip.x2) // 2
        strip.take(y - half, y + half)
        d.box(layers.MCON, x - half, y - half, x + half, y + half)
        centres.append(x)
    d.box(layers.MET1, min(centres) - half - end, y - half - side,
          max(centres) + half + end, y + half + side)


# ------------------------------------------------------------------------------
# Local clock and clocked pairs
# ------------------------------------------------------------------------------

def local_clock(gate):
    """The two clock inverters, CLK to CLKB to CLKI, as one chain."""
    return Chain(["CLKB", RAIL, "CLKI"], [
        gate("clock_in", "CLK", "CLK", "clock_in"),
        gate("clock_out", "CLKB", "CLKB", "clock_out"),
    ])


def clocked_pairs(d, gates, pads, strips, tracks, raised_y):
    """Both latches' crossed pairs, their NPC and the three clock runs.

    CLKB takes the Z of each pair, CLKI the raised and the bottom contacts.
    Returns the pads of the master's and the slave's pair."""
    master = crossed_pair(d, gates["master_in"], gates["master_back"], True, raised_y)
    slave = crossed_pair(d, gates["slave_in"], gates["slave_back"], False, raised_y)

    # NPC over both contact rows, and under the NMOS for the bottom contacts
    npc_band(d)
    bottom_npc(d, [master["bottom"], slave["bottom"]])

    route(d, tracks["CLKB"], [strips["CLKB"], pads["clock_out"], master["z"], slave["z"]])
    route(d, tracks["CLKI_P"], [strips["CLKI"], master["raised"], slave["raised"]])
    route(d, tracks["CLKI_N"], [strips["CLKI"], master["bottom"], slave["bottom"]])
    return master, slave


# ------------------------------------------------------------------------------
# tuvex__dff_tg_1
# ------------------------------------------------------------------------------

# device widths in nm, (NMOS, PMOS)
TG_WIDTHS = {
    "clock_in":   (420, 420),
    "clock_out":  (420, 840),
    "data_in":    (420, 420),
    "pass":       (420, 420),
    "latch":      (420, 420),
    "master_fwd": (840, 1260),
    "slave_fwd":  (840, 1260),
    "output":     (630, 1260),
}

# met1 tracks of the internal nets
TRACKS = {
    "CLKI_N": 2, "DB": 9, "M1": 3, "S1": 3, "CLKB": 4, "M2": 6, "S2": 6, "CLKI_P": 7,
}


def dff_tg_1(layout, rules, widths=None):
    widths = {**TG_WIDTHS, **(widths or {})}
    t = rules.template
    size = rules.nm("licon.1")
    spacing = rules.nm("diff/tap.15a")
    end = rules.nm("licon.5c")

    def gate(name, n_net, p_net, kind):
        return Gate(name, n_net, p_net, *widths[kind])

    # data input, placed ahead of the local clock to keep the clock runs short
    data = Chain([RAIL, "DB_IN"], [gate("data_in", "D", "D", "data_in")])

    # local clock: CLK to CLKB to CLKI
    clock = local_clock(gate)

    # master and slave latches, each pass gate with opposite clocks on NMOS and PMOS
    latches = Chain(
        ["DB", "M1", "MF", RAIL, "M2", "S1", "SF", RAIL, "S2"], [
            gate("master_in", "CLKB", "CLKI", "pass"),
            gate("master_back", "CLKI", "CLKB", "pass"),
            gate("master_feedback", "M2", "M2", "latch"),
            gate("master_fwd", "M1", "M1", "master_fwd"),
            gate("slave_in", "CLKI", "CLKB", "pass"),
            gate("slave_back", "CLKB", "CLKI", "pass"),
            gate("slave_feedback", "S2", "S2", "latch"),
            gate("slave_fwd", "S1", "S1", "slave_fwd"),
        ])

    # output inverter in two fingers about Q
    output = Chain([RAIL, "Q", RAIL], [
        gate("output", "S2", "S2", "output"),
        gate("output_b", "S2", "S2", "output"),
    ])

    # CLK and D gates and the Q column sit on site centres for pin access
    gap, length = rules.nm("licon.11"), rules.nm("poly.13")
    to_gate = size + gap + length // 2
    to_column = size + gap + length + gap + size // 2
    first = _on_centre(t, t.diff_inset + end, to_gate)
    right = place(rules, data, first)
    first = _on_centre(t, right + spacing + end, to_gate)
    right = place(rules, clock, first)
    right = place(rules, latches, right + spacing + end)
    first = _on_centre(t, right + spacing + end, to_column)
    right = place(rules, output, first)
    sites = -(-(right + t.diff_inset) // t.site_width)

    d = Drawing(layout, "tuvex__dff_tg_1", sites, rules)
    strips = {}
    chains = (data, clock, latches, output)
    for chain in chains:
        draw_chain(d, chain, strips)
    gates = {gate.name: gate for chain in chains for gate in chain.gates}

    # gate contacts; the second output finger takes S2 by a poly bar
    single = [name for name, gate in gates.items() if not gate.split and name != "output_b"]
    pads = {name: middle_contact(d, gates[name]) for name in single}
    bar = t.nmos_bottom + widths["output"][0] + rules.nm("poly.8")
    d.box(layers.POLY, neck_span(d, gates["output"])[0], bar,
          neck_span(d, gates["output_b"])[1], bar + rules.nm("poly.1a"))

    # clocks: CLKB once under the middle row, CLKI above it and below the NMOS
    master, slave = clocked_pairs(d, gates, pads, strips, TRACKS, t.tracks[TRACKS["CLKI_P"]])

    # data nets
    route(d, TRACKS["DB"], [strips["DB_IN"], strips["DB"]])
    route(d, TRACKS["M1"], [strips["M1"], pads["master_fwd"]])
    route(d, TRACKS["M2"], [pads["master_feedback"], strips["M2"]])
    route(d, TRACKS["S1"], [strips["S1"], pads["slave_fwd"]])
    route(d, TRACKS["S2"], [pads["slave_feedback"], strips["S2"]])

    # S2 to the output gate across the rail column
    s2, out = strips["S2"], pads["output"]
    d.box(layers.LI1, s2.x1, out.y1, out.x2, out.y2)

    pins = {"CLK": pads.pop("clock_in"), "D": pads.pop("data_in"), "Q": strips.pop("Q")}
    crossed = [*master.values(), *slave.values()]
    for strip in [*strips.values(), *pads.values(), *crossed]:
        d.box(layers.LI1, *strip.box())

    # pins, kept short on the clock to spare its capacitance
    for name, tracks in (("CLK", (6, 7)), ("D", (5, 6)), ("Q", (4, 7))):
        strip = pins[name]
        strip.take(*d.track_span(*tracks))
        d.pin(name, [strip.box()], ((strip.x1 + strip.x2) // 2, t.tracks[tracks[0]]))
    return d.cell


# ------------------------------------------------------------------------------
# tuvex__dff_c2mos_1
# ------------------------------------------------------------------------------

# device widths in nm, (NMOS, PMOS); both devices of a clocked stack share one
C2MOS_WIDTHS = {
    "clock_in":        (420, 420),
    "clock_out":       (420, 840),
    "data_in":         (420, 420),
    "master_stack":    (420, 420),
    "master_forward":  (420, 420),
    "master_feedback": (420, 420),
    "slave_stack":     (840, 840),
    "slave_forward":   (420, 420),
    "slave_feedback":  (420, 420),
    "output":          (840, 1260),
}

# met1 tracks of the internal nets. CLKB and the two CLKI runs swing in
# opposite directions, so they are kept three tracks or more apart with
# data nets between them, which hold still while D is static.
C2MOS_TRACKS = {
    "CLKI_N": 1, "M1": 2, "S2": 3, "CLKB": 5, "M2": 6, "S1": 7, "CLKI_P": 8, "DB": 9,
}
RAISED_TRACK = 7


def dff_c2mos_1(layout, rules, widths=None):
    widths = {**C2MOS_WIDTHS, **(widths or {})}
    t = rules.template
    size = rules.nm("licon.1")
    spacing = rules.nm("diff/tap.15a")
    end = rules.nm("licon.5c")

    def gate(name, n_net, p_net, kind):
        return Gate(name, n_net, p_net, *widths[kind])

    # local clock: CLK to CLKB to CLKI
    clock = local_clock(gate)

    # Data input, then the master and slave stacks. The clocked devices sit
    # next to the latch nodes and the data devices next to the rails.
    latches = Chain(
        ["DB", RAIL, None, "M1", None, RAIL, None, "S1", None, RAIL, "S2"], [
            gate("data_in", "D", "D", "data_in"),
            gate("master_data", "DB", "DB", "master_stack"),
            gate("master_in", "CLKB", "CLKI", "master_stack"),
            gate("master_back", "CLKI", "CLKB", "master_feedback"),
            gate("master_feedback", "M2", "M2", "master_feedback"),
            gate("slave_data", "M1", "M1", "slave_stack"),
            gate("slave_in", "CLKI", "CLKB", "slave_stack"),
            gate("slave_back", "CLKB", "CLKI", "slave_feedback"),
            gate("slave_feedback", "S2", "S2", "slave_feedback"),
            gate("slave_forward", "S1", "S1", "slave_forward"),
        ])

    # master inverter and output about one rail
    output = Chain(["M2", RAIL, "Q"], [
        gate("master_forward", "M1", "M1", "master_forward"),
        gate("output", "S1", "S1", "output"),
    ])

    # The chains are packed, and each pin is widened instead to reach a site
    # centre, which keeps the cell at the 27 sites of the taps' gaps.
    right = place(rules, clock, t.diff_inset + end)
    right = place(rules, latches, right + spacing + end)
    right = place(rules, output, right + spacing + end)
    sites = -(-(right + t.diff_inset) // t.site_width)
    half = rules.nm("ct.1") // 2
    if output.columns[-1] + size + rules.nm("li.3") + 2 * half > sites * t.site_width - t.li_inset:
        sites += 1

    d = Drawing(layout, "tuvex__dff_c2mos_1", sites, rules)
    strips = {}
    chains = (clock, latches, output)
    for chain in chains:
        draw_chain(d, chain, strips)
    gates = {gate.name: gate for chain in chains for gate in chain.gates}

    # gate contacts
    pads = {name: middle_contact(d, gate) for name, gate in gates.items() if not gate.split}

    # clocks: CLKB on the middle row, CLKI above the PMOS contacts and under the NMOS
    tracks = C2MOS_TRACKS
    master, slave = clocked_pairs(d, gates, pads, strips, tracks, t.tracks[RAISED_TRACK])

    # data nets
    route(d, tracks["DB"], [strips["DB"], pads["master_data"]])
    route(d, tracks["M1"], [strips["M1"], pads["slave_data"], pads["master_forward"]])
    route(d, tracks["M2"], [pads["master_feedback"], strips["M2"]])
    route(d, tracks["S1"], [strips["S1"], pads["slave_forward"], pads["output"]])
    route(d, tracks["S2"], [pads["slave_feedback"], strips["S2"]])

    # each pin with the x range that it may grow into, between its
    # neighbours' li1 and the cell edge
    space = rules.nm("li.3")
    clock_pin = (pads.pop("clock_in"), clock.columns[0] + size + space, pads["clock_out"].x1 - space)
    data_pin = (pads.pop("data_in"), latches.columns[0] + size + space, pads["master_data"].x1 - space)
    q_pin = (strips.pop("Q"), pads["output"].x2 + space, d.width - t.li_inset)

    pins = {"CLK": clock_pin, "D": data_pin, "Q": q_pin}
    crossed = [*master.values(), *slave.values()]
    for strip in [*strips.values(), *pads.values(), *crossed]:
        d.box(layers.LI1, *strip.box())

    draw_pins(d, pins)
    return d.cell


def draw_pins(d, pins):
    """The flip-flop's pins, each a strip with the x range that it may grow
    into, kept short on the clock to spare its capacitance."""
    for name, pin_tracks in (("CLK", (6, 7)), ("D", (6, 7)), ("Q", (4, 7))):
        strip, low, high = pins[name]
        strip.take(*d.track_span(*pin_tracks))
        centre = to_site(d, strip, low, high)
        d.pin(name, [strip.box()], (centre, d.t.tracks[pin_tracks[0]]))


def to_site(d, strip, low, high):
    """Widen a pin strip in x, within low..high, until it holds an mcon
    centred on the nearest site centre. Returns that centre."""
    half = d.rules.nm("ct.1") // 2
    middle = (strip.x1 + strip.x2) // 2
    centres = [x for x in d.site_centres() if x - half >= low and x + half <= high]
    if not centres:
        raise ValueError(f"{d.name}: no site centre between x {low} and {high} for a pin")
    centre = min(centres, key=lambda x: abs(x - middle))
    strip.x1, strip.x2 = min(strip.x1, centre - half), max(strip.x2, centre + half)
    return centre


def _on_centre(t, x, offset):
    """x moved right until x + offset is a site centre."""
    return x + (t.site_width // 2 - x - offset) % t.site_width




# ------------------------------------------------------------------------------
# tuvex__dff_tspc_1
# ------------------------------------------------------------------------------

# device widths in nm, (NMOS, PMOS); the gates on each side of an uncontacted
# node share one
TSPC_WIDTHS = {
    "clock_in":  (420, 420),
    "clock_out": (420, 1260),
    "first":     (420, 840),
    "x_keeper":  (420, 0),
    "y_keeper":  (420, 420),
    "evaluate":  (840, 840),
    "third":     (840, 1260),
    "qb_keeper": (420, 420),
    "output":    (840, 840),
}

# gate lengths of the keepers in nm, drawn long to keep them weak
KEEPER_LENGTHS = {"x_keeper": 2000, "y_keeper": 2000, "qb_keeper": 1300}

# met1 tracks of the internal nets
TSPC_TRACKS = {
    "X": 3, "CLKI": 4, "QB_N": 4, "CLKB": 5, "Q": 5, "Y": 6, "QB": 7,
}


def top_contact(d, gate):
    """Poly contact of a split gate's PMOS half, on the middle row."""
    t, rules = d.t, d.rules
    bottom = t.poly_contact_bottom
    neck(d, gate, bottom - rules.nm("licon.8a"), t.pmos_top - gate.p_width - rules.nm("poly.8"))
    return contact_pad(d, gate_centre(d, gate), bottom)


def poly_bar(d, left, right, y):
    """A poly bar from the left edge of one gate to the right edge of another."""
    d.box(layers.POLY, left.x, y, right.x + gate_length(d.rules, right), y + d.rules.nm("poly.1a"))


def dff_tspc_1(layout, rules, widths=None, lengths=None):
    widths = {**TSPC_WIDTHS, **(widths or {})}
    lengths = {**KEEPER_LENGTHS, **(lengths or {})}
    t = rules.template
    size = rules.nm("licon.1")
    spacing = rules.nm("diff/tap.15a")
    end = rules.nm("licon.5c")
    cap = rules.nm("poly.8")

    def gate(name, n_net, p_net, kind, long=False):
        return Gate(name, n_net, p_net, *widths[kind], length=lengths[kind] if long else 0)

    # local clock: CLK to CLKB to CLKI
    clock = local_clock(gate)

    # One chain holds the stages and the keepers. Each split gate with
    # CLKI on its NMOS half sits across a rail column from a CLKI gate and
    # takes CLKI from it by a poly bar under the NMOS. The third stage
    # pulls QB up through two PMOS in parallel, about a column whose NMOS
    # side is an uncontacted series node.
    stages = Chain([RAIL, None, "X", None, RAIL, None, "Y", None, RAIL,
                    (None, "QB"), ("QB_N", RAIL), (RAIL, "QB_K")], [
        gate("first_data", "D", "D", "first"),
        gate("first_clock", "D", "CLKI", "first"),
        gate("x_keeper", "Y", "Y", "x_keeper", long=True),
        gate("x_keeper_clock", "CLKI", "CLKI", "x_keeper"),
        gate("y_keeper_clock", "CLKI", "QB", "y_keeper"),
        gate("y_keeper", "QB", "QB", "y_keeper", long=True),
        gate("evaluate", "X", "X", "evaluate"),
        gate("evaluate_clock", "CLKI", "CLKI", "evaluate"),
        gate("third_clock", "CLKI", "Y", "third"),
        gate("third", "Y", "Y", "third"),
        gate("qb_keeper", "Q", "Q", "qb_keeper", long=True),
    ])
    # output inverter in two fingers about Q
    output = Chain([RAIL, "Q", RAIL], [
        gate("output", "QB", "QB", "output"),
        gate("output_b", "QB", "QB", "output"),
    ])

    chains = (clock, stages, output)
    right = place(rules, clock, t.diff_inset + end)
    right = place(rules, stages, right + spacing + end)
    right = place(rules, output, right + spacing + end)
    sites = -(-(right + t.diff_inset) // t.site_width)

    d = Drawing(layout, "tuvex__dff_tspc_1", sites, rules)
    strips = {}
    for chain in chains:
        draw_chain(d, chain, strips)
    gates = {gate.name: gate for chain in chains for gate in chain.gates}

    # Gate contacts. Split gates take CLKI on their NMOS half by a poly bar
    # under the NMOS and their other net on the middle row, except the first
    # stage, whose NMOS half takes D by a bar above the NMOS, and the third,
    # whose PMOS half takes Y by a block of poly from poly.2 above its NMOS
    # half up to the PMOS. A bar any thinner leaves a notch under the PMOS.
    pads = {name: middle_contact(d, gate) for name, gate in gates.items()
            if not gate.split and name != "output_b"}
    pads.update({name: top_contact(d, gates[name]) for name in ("first_clock", "y_keeper_clock")})
    poly_bar(d, gates["output"], gates["output_b"], t.nmos_bottom + widths["output"][0] + cap)
    poly_bar(d, gates["first_data"], gates["first_clock"], t.nmos_bottom + widths["first"][0] + cap)
    below = t.nmos_bottom - cap - rules.nm("poly.1a")
    poly_bar(d, gates["x_keeper_clock"], gates["y_keeper_clock"], below)
    poly_bar(d, gates["evaluate_clock"], gates["third_clock"], below)
    third = t.nmos_bottom + widths["third"][0] + cap + rules.nm("poly.2")
    d.box(layers.POLY, gates["third_clock"].x, third,
          gates["third"].x + gate_length(rules, gates["third"]), t.pmos_top - widths["third"][1] - cap)
    npc_band(d)

    # nets; QB's NMOS strip joins the rest on a low track
    tracks = TSPC_TRACKS
    route(d, tracks["CLKB"], [strips["CLKB"], pads["clock_out"]])
    route(d, tracks["CLKI"], [strips["CLKI"], pads["first_clock"], pads["x_keeper_clock"], pads["evaluate_clock"]])
    route(d, tracks["X"], [strips["X"], pads["evaluate"]])
    route(d, tracks["Y"], [pads["x_keeper"], strips["Y"], pads["third"]])
    route(d, tracks["QB"], [pads["y_keeper_clock"], pads["y_keeper"], strips["QB"], strips["QB_K"],
                            pads["output"]])
    route(d, tracks["QB_N"], [strips["QB"], strips["QB_N"]])
    route(d, tracks["Q"], [pads["qb_keeper"], strips["Q"]])

    # each pin with the x range that it may grow into, between its
    # neighbours' li1 and the cell edge
    space = rules.nm("li.3")
    clock_pin = (pads.pop("clock_in"), clock.columns[0] + size + space, pads["clock_out"].x1 - space)
    data_pin = (pads.pop("first_data"), stages.columns[0] + size + space, pads["first_clock"].x1 - space)
    q_pin = (strips.pop("Q"), pads["output"].x2 + space, output.columns[-1] - space)

    pins = {"CLK": clock_pin, "D": data_pin, "Q": q_pin}
    for strip in [*strips.values(), *pads.values()]:
        d.box(layers.LI1, *strip.box())

    draw_pins(d, pins)
    return d.cell
