# ==============================================================================
# cells.py  cells, corners and grid of the characteriser
# ==============================================================================

import tomllib
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from tuvex.views import abstract

ROOT = Path(__file__).resolve().parents[2]

LIMITS = ROOT / "signoff" / "tuvex.limits.toml"

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# ------------------------------------------------------------------------------
# Table grid, drive 1
# ------------------------------------------------------------------------------

SLEWS_NS = (0.05, 0.15, 0.4, 0.8, 1.5)
LOADS_FF = (1.0, 5.0, 15.0, 30.0, 60.0)

# ------------------------------------------------------------------------------
# Logic of each cell
# ------------------------------------------------------------------------------

# Each output's Liberty function. Only constants, one input or its inverse
# are handled, which covers every combinational cell of the first release.
FUNCTIONS = {
    "tuvex__inv_1":    {"Y": "!A"},
    "tuvex__buf_1":    {"X": "A"},
    "tuvex__clkbuf_1": {"X": "A"},
    "tuvex__tie_1":    {"HI": "1", "LO": "0"},
    "tuvex__tap_1":    {},
    "tuvex__fill_1":   {},
    "tuvex__fill_2":   {},
    "tuvex__fill_4":   {},
    "tuvex__fill_8":   {},
    "tuvex__dff_tg_1": {"Q": "IQ"},
    "tuvex__dff_c2mos_1": {"Q": "IQ"},
    "tuvex__dff_tspc_1":  {"Q": "IQ"},
}

# Levels (0 or 1) that seed the start of every transient. The tie cell has
# a second stable state with HI low, so its normal state is seeded.
START = {
    "tuvex__tie_1": {"HI": 1, "LO": 0},
}



@dataclass(frozen=True)
class Flop:
    """A positive-edge D flip-flop and the nets that hold its bits.

    Each storage net maps to 1 where it holds its latch's bit and 0 where it
    holds the inverse. The master follows D while the clock is low and holds
    the stored bit while it is high; the slave always holds the stored bit.
    A dynamic net whose level follows neither rule is given state by state in
    phased, keyed by the label d<D>c<CLK>q<bit>; a state that it leaves out
    is one in which the net holds nothing and is neither seeded nor checked.
    The local clock nets in clocks map to 1 where they follow the clock and
    0 where they invert it. They are seeded with the rest, because a weak
    loop can settle at mid-rail from an operating point that starts with
    them at the wrong rail. A net in floating is given state by state like
    phased, for the states where it floats, and only seeds a run. Every net
    that a run seeds must have a level, because ngspice keeps a seed left
    out at its value from the run before.
    """
    clock:  str
    data:   str
    master: dict
    slave:  dict
    phased:   dict = field(default_factory=dict)
    clocks:   dict = field(default_factory=dict)
    floating: dict = field(default_factory=dict)

    @property
    def nets(self):
        return [*self.master, *self.slave, *self.phased, *self.clocks]

    def levels(self, data, clock, bit, floating=False):
        """Each storage net with the level (0 or 1) that a state puts on it,
        and with floating, also each net that no device holds at the level
        where the state leaves it, which seeds a run but is never checked."""
        held = bit if clock else data
        levels = {net: bit if polarity else 1 - bit for net, polarity in self.slave.items()}
        levels.update({net: held if polarity else 1 - held for net, polarity in self.master.items()})
        label = f"d{data}c{clock}q{bit}"
        levels.update({net: table[label] for net, table in self.phased.items() if label in table})
        levels.update({net: clock if polarity else 1 - clock for net, polarity in self.clocks.items()})
        if floating:
            levels.update({net: table[label] for net, table in self.floating.items() if label in table})
        return levels


def tspc_table():
    """The TSPC flip-flop's dynamic nets. X follows D inverted while the clock
    is low. While it is high, X is low where D or the bit is 1, and where
    both are 0 nothing keeps it and it floats high. Y holds the bit while
    the clock is high. While it is low, Y is precharged where X is low (D
    high) and otherwise keeps the bit that the last rising edge left on it,
    a 0 by leakage alone."""
    x, y = {}, {}
    for data, clock, bit in product((0, 1), repeat=3):
        label = f"d{data}c{clock}q{bit}"
        if not clock or data or bit:
            x[label] = 0 if clock else 1 - data
        y[label] = bit if clock or not data else 1
    return {"X": x, "Y": y}


FLOPS = {
    "tuvex__dff_tg_1":    Flop("CLK", "D", {"M1": 0, "M2": 1, "MF": 0}, {"S1": 1, "S2": 0, "SF": 1}),
    "tuvex__dff_c2mos_1": Flop("CLK", "D", {"M1": 1, "M2": 0}, {"S1": 0, "S2": 1}),
    "tuvex__dff_tspc_1":  Flop("CLK", "D", {}, {"QB": 0}, tspc_table(), {"CLKB": 0, "CLKI": 1},
                               {"X": {"d0c1q0": 1}}),
}

STATE = "IQ"


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


@dataclass(frozen=True)
class Arc:
    related: str
    pin:     str
    sense:   str
    kind:    str = "combinational"

    @property
    def name(self):
        return f"{self.related}-{self.pin}"

    def output_edge(self, input_edge):
        """The output edge that an input edge causes."""
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


@dataclass
class Cell:
    name:      str
    ports:     list
    functions: dict
    area:      float
    nets:      list
    start:     dict = field(default_factory=dict)
    flop:      Flop = None

    @property
    def inputs(self):
        return [port for port, letter in self.ports if letter == "I" and port not in SUPPLIES]

    @property
    def outputs(self):
        return [port for port, letter in self.ports if letter == "O"]

    @property
    def supplies(self):
        return [port for port, _ in self.ports if port in SUPPLIES]

    @property
    def stored(self):
        """Outputs that show the stored bit."""
        return [pin for pin in self.outputs if self.functions[pin] == STATE]

    def edges(self, pin):
        """Edges of an input's waveform: two clock pulses for a flip-flop."""
        return 4 if self.flop and pin == self.flop.clock else 2

    @property
    def arcs(self):
        arcs = []
        for pin in self.outputs:
            function = self.functions[pin]
            if function in ("0", "1"):
                continue
            if function == STATE:
                arcs.append(Arc(self.flop.clock, pin, "non_unate", "rising_edge"))
                continue
            related = function.removeprefix("!")
            sense = "negative_unate" if function.startswith("!") else "positive_unate"
            arcs.append(Arc(related, pin, sense))
        return arcs

    def states(self):
        """Every input state and stored bit, as {pin: 0 or 1}."""
        pins = sorted(self.inputs) + self.stored[:1]
        return [dict(zip(pins, levels)) for levels in product((0, 1), repeat=len(pins))]

    def value(self, pin, state):
        function = self.functions[pin]
        if function in ("0", "1"):
            return int(function)
        if function == STATE:
            return state[self.stored[0]]
        if function.startswith("!"):
            return 1 - state[function[1:]]
        return state[function]


def state_name(state):
    """Liberty's when of a state, or '' for a cell with no input."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


# ------------------------------------------------------------------------------
# Reading the cells
# ------------------------------------------------------------------------------

def check_function(name, pin, function, inputs, flop=None):
    if function in ("0", "1"):
        return
    if function == STATE:
        if flop is None:
            raise CellError(f"{name}: {pin} shows the stored bit {STATE}, but no flip-flop is given")
        return
    if function.removeprefix("!") not in inputs:
        raise CellError(f"{name}: function '{function}' of {pin} is neither a constant "
                        f"nor one input ({', '.join(inputs) or 'none'}) or its inverse")


def extracted_nets(path, cell):
    """Ports and inner nets of a flat extracted .subckt."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CellError(f"{path}: {error.strerror}; run signoff extract signoff/tuvex.toml {cell}") from None

    ports, nets, inside = None, [], False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] != cell or ports is not None:
                raise CellError(f"{path}:{number}: unexpected .subckt {words[1]}")
            ports, inside = words[2:], True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            raise CellError(f"{path}:{number}: '{line.strip()}' outside the .subckt")
        kind = keyword[0]
        if kind == "x":
            terminals = words[1:5]
        elif kind in "cr":
            terminals = words[1:3]
        else:
            raise CellError(f"{path}:{number}: element '{words[0]}' is neither a device, "
                            "a capacitor nor a resistor")
        # Magic ties a floating well to the global ground through Rfloat
        nets += [net for net in terminals if net not in nets and net != "0"]
    if ports is None:
        raise CellError(f"{path}: no .subckt {cell}")
    return ports, [net for net in nets if net not in ports]


def cell_area(gds_path, cell):
    try:
        layout, top = abstract._load_cell(gds_path, cell)
        box = abstract.cell_box(layout, top)
    except abstract.AbstractError as error:
        raise CellError(str(error)) from None
    return box.width() * box.height() * layout.dbu ** 2


def read_cell(name, extracted_dir, gds_dir, netlist_dir):
    if name not in FUNCTIONS:
        raise CellError(f"{name}: no function is given for this cell")
    try:
        ports = abstract.read_ports(Path(netlist_dir) / f"{name}.cdl", name)
    except abstract.AbstractError as error:
        raise CellError(str(error)) from None

    extracted_ports, nets = extracted_nets(Path(extracted_dir) / f"{name}.spice", name)
    if extracted_ports != [port for port, _ in ports]:
        raise CellError(f"{name}: extracted ports {' '.join(extracted_ports)} differ "
                        f"from the schematic's {' '.join(port for port, _ in ports)}")

    functions = FUNCTIONS[name]
    inputs = [port for port, letter in ports if letter == "I" and port not in SUPPLIES]
    outputs = [port for port, letter in ports if letter == "O"]
    if sorted(functions) != sorted(outputs):
        raise CellError(f"{name}: functions are given for {', '.join(sorted(functions)) or 'no pin'}, "
                        f"outputs are {', '.join(sorted(outputs)) or 'none'}")
    flop = FLOPS.get(name)
    for pin, function in functions.items():
        check_function(name, pin, function, inputs, flop)
    if flop:
        check_flop(name, flop, inputs, nets)
    elif len(inputs) > 1:
        raise CellError(f"{name}: cells of more than one input are not handled")

    area = cell_area(Path(gds_dir) / f"{name}.gds", name)
    driven = set(inputs) | set(SUPPLIES)
    watched = [net for net in outputs + nets if net not in driven]
    return Cell(name, ports, functions, area, watched, START.get(name, {}), flop)


def check_flop(name, flop, inputs, nets):
    if sorted(inputs) != sorted([flop.clock, flop.data]):
        raise CellError(f"{name}: a flip-flop needs exactly the inputs {flop.clock} and {flop.data}, "
                        f"not {', '.join(inputs) or 'none'}")
    absent = [net for net in flop.nets if net.lower() not in [item.lower() for item in nets]]
    if absent:
        raise CellError(f"{name}: storage nets {', '.join(absent)} are not in the extracted netlist")


# ------------------------------------------------------------------------------
# Corners of the locked limits
# ------------------------------------------------------------------------------

def read_corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise CellError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None

    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CellError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
    if not corners:
        raise CellError(f"{path}: no [[corner]]")
    return corners
