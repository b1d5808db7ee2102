# ==============================================================================
# deck.py  ngspice deck of one cell at one corner
# ==============================================================================

import re
from dataclasses import dataclass

from tuvex.characterise.cells import LOADS_FF, SLEWS_NS, SUPPLIES, state_name

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

# A 2 ps step keeps the 1 fF output slews within 0.2 % of a 0.1 ps run on the
# inverter, while a 5 ps step is 1.3 % off. The reference run repeats the
# first point at a tenth of the step and must agree within 1 %.
STEP        = 2e-12
REFERENCE   = 10
STEP_LIMIT  = 0.01

START_TIME  = 0.2e-9
SETTLE_TIME = 4e-9
SETTLE_PER_FARAD = 0.1e-9 / 1e-15
SETTLED     = 0.01

# Leakage states are written by a transient of this length, then held as an
# operating point seeded from its last values.
LEAKAGE_TIME = 100e-9
LEAKAGE_STEP = 0.1e-9

# The default gmin of 1e-12 S puts 3.3 pA across every junction, as much as an
# off nfet leaks. signoff's arcs check also reads leakage at 1e-15 S.
GMIN = 1e-15

THRESHOLD = 0.5
SLEW_LOW  = 0.2
SLEW_HIGH = 0.8


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """One transient: the input rises, settles, falls and settles again."""
    arc:   object
    slew:  float
    load:  float
    step:  float
    label: str

    @property
    def ramp(self):
        return self.slew / (SLEW_HIGH - SLEW_LOW)

    @property
    def half(self):
        # whole picoseconds, so that the deck's edges fall where the windows assume
        return round((2 * self.ramp + SETTLE_TIME + SETTLE_PER_FARAD * self.load) / 1e-12) * 1e-12

    @property
    def stop(self):
        return 2 * START_TIME + 2 * self.half

    def describe(self):
        # no commas, which ngspice's echo drops
        text = f"arc {self.arc.name} at input slew {self.slew * 1e9:g} ns and load {self.load * 1e15:g} fF"
        return text + (" with the reference step" if self.step != STEP else "")

    def window(self, edge):
        start = START_TIME + (0 if edge == "rise" else self.half)
        return start, start + self.half


def node(cell, net):
    """A net of the cell as the deck names it: ports at the top level."""
    if net in [port for port, _ in cell.ports]:
        return f"v({net.lower()})"
    return f"v(xdut.{net.lower()})"


def number(value):
    return f"{value:.6g}"


# ------------------------------------------------------------------------------
# Netlist part
# ------------------------------------------------------------------------------

def netlist(cell, corner, models, extracted):
    lines = [f"* {cell.name} at {corner.name}, characterisation"]
    lines += list(models)
    lines += [".option seed=1",
              f".option gmin={number(GMIN)}",
              f".temp {number(corner.temp)}",
              f".param vdd={number(corner.vdd)}",
              f".include {extracted}",
              "",
              f".param slew={number(SLEWS_NS[0] * 1e-9)} load={number(LOADS_FF[0] * 1e-15)} "
              f"half={number(SETTLE_TIME)} t0={number(START_TIME)}"]

    # supplies
    for port in cell.supplies:
        level = "{vdd}" if SUPPLIES[port] == "vdd" else "0"
        lines.append(f"v{port.lower()} {port.lower()} 0 {level}")

    # inputs: from, to, from again
    for pin in cell.inputs:
        low, high = f"{pin.lower()}_from", f"{pin.lower()}_to"
        lines.append(f".param {low}=0 {high}={number(corner.vdd)}")
        span = number(SLEW_HIGH - SLEW_LOW)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {{{low}}} {{t0}} {{{low}}} "
                     f"{{t0+slew/{span}}} {{{high}}} {{t0+half}} {{{high}}} "
                     f"{{t0+half+slew/{span}}} {{{low}}})")

    # cell and loads
    lines.append(f"xdut {' '.join(port.lower() for port, _ in cell.ports)} {cell.name}")
    for pin in sorted({arc.pin for arc in cell.arcs}):
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 {{load}}")

    # written state and operating point seeds
    if cell.start:
        levels = " ".join(f"{node(cell, net)}={{{value}}}" if value == "vdd" else f"{node(cell, net)}={value}"
                          for net, value in cell.start.items())
        lines.append(f".ic {levels}")
    if cell.nets:
        lines.append(".param " + " ".join(f"seed{index}=0" for index in range(len(cell.nets))))
        lines.append(".nodeset " + " ".join(f"{node(cell, net)}={{seed{index}}}"
                                             for index, net in enumerate(cell.nets)))
    return lines


def supply_current(cell):
    """Current drawn from the supplies at vdd, as an ngspice expression."""
    sources = [f"i(v{port.lower()})" for port in cell.supplies if SUPPLIES[port] == "vdd"]
    if not sources:
        raise DeckError(f"{cell.name}: no supply at vdd")
    return "-(" + " + ".join(sources) + ")"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def points(cell):
    """Every table point of every arc, then the reference run."""
    runs = []
    for arc in cell.arcs:
        for i, slew in enumerate(SLEWS_NS):
            for j, load in enumerate(LOADS_FF):
                runs.append(Point(arc, slew * 1e-9, load * 1e-15, STEP, f"{arc.name}_{i}{j}"))
    if runs:
        first = runs[0]
        runs.append(Point(first.arc, first.slew, first.load, STEP / REFERENCE, f"{first.arc.name}_ref"))
    return runs


def names(point):
    """Measurement names of one point, by figure and input edge."""
    stem = re.sub(r"\W", "_", point.label.lower())
    return {(figure, edge): f"{stem}_{figure}_{edge}"
            for figure in ("delay", "slew", "energy", "charge", "end") for edge in ("rise", "fall")}


def point_lines(cell, corner, point):
    vdd = corner.vdd
    arc = point.arc
    pin, related = f"v({arc.pin.lower()})", f"v({arc.related.lower()})"
    measured = names(point)

    lines = [f"echo step {point.describe()}",
             f"alterparam slew={number(point.slew)}",
             f"alterparam load={number(point.load)}",
             f"alterparam half={number(point.half)}",
             "reset",
             f"tran {number(point.step)} {number(point.stop)} 0 {number(point.step)}",
             f"let isupply = {supply_current(cell)}",
             f"let ipin = -i(v{arc.related.lower()})"]

    for edge in ("rise", "fall"):
        out = arc.output_edge(edge)
        start, end = point.window(edge)
        low, high = (SLEW_LOW, SLEW_HIGH) if out == "rise" else (SLEW_HIGH, SLEW_LOW)
        after = f"td={number(start)}"
        lines += [
            f"meas tran {measured['delay', edge]} trig {related} val={number(THRESHOLD * vdd)} {after} {edge}=1 "
            f"targ {pin} val={number(THRESHOLD * vdd)} {after} {out}=1",
            f"meas tran {measured['slew', edge]} trig {pin} val={number(low * vdd)} {after} {out}=1 "
            f"targ {pin} val={number(high * vdd)} {after} {out}=1",
            f"meas tran {measured['energy', edge]} integ isupply from={number(start)} to={number(end)}",
            f"meas tran {measured['charge', edge]} integ ipin from={number(start)} to={number(end)}",
            f"meas tran {measured['end', edge]} find {pin} at={number(end)}",
        ]
    return lines


def state_names(cell, index):
    return {"power": f"state{index}_power",
            **{pin: f"state{index}_{pin.lower()}" for pin in cell.outputs}}


def state_lines(cell, corner, index, state):
    """Write one input state by a transient, then hold it as a seeded operating point."""
    measured = state_names(cell, index)
    lines = [f"echo step leakage {state_name(state) or 'state'}"]
    for pin in cell.inputs:
        level = number(state[pin] * corner.vdd)
        lines += [f"alterparam {pin.lower()}_from={level}", f"alterparam {pin.lower()}_to={level}"]
    lines += ["reset", f"tran {number(LEAKAGE_STEP)} {number(LEAKAGE_TIME)}"]

    for seed, net in enumerate(cell.nets):
        lines += [f"meas tran state{index}_seed{seed} find {node(cell, net)} at={number(LEAKAGE_TIME)}",
                  f"alterparam seed{seed}=$&state{index}_seed{seed}"]
    lines += ["reset", "op",
              f"let {measured['power']} = {number(corner.vdd)} * ({supply_current(cell)})",
              f"print {measured['power']}"]
    for pin in cell.outputs:
        lines += [f"let {measured[pin]} = v({pin.lower()})", f"print {measured[pin]}"]
    return lines


# ------------------------------------------------------------------------------
# Whole deck
# ------------------------------------------------------------------------------

def deck(cell, corner, models, extracted):
    """The deck text; models are the written-out include lines of the corner."""
    for line in models:
        words = line.split()
        if words and words[0].lower() == ".lib":
            raise DeckError(f"{cell.name}: model line '{line}' is a .lib; write out the corner's includes")

    lines = netlist(cell, corner, models, extracted)
    lines += ["", ".control", "set num_threads=1"]
    for point in points(cell):
        lines += point_lines(cell, corner, point)
    for index, state in enumerate(cell.states()):
        lines += state_lines(cell, corner, index, state)
    lines += ["echo step done", ".endc", ".end"]
    check(lines, len(cell.nets))
    return "\n".join(lines) + "\n"


def check(lines, seeds):
    """Refuse a .lib, a bare .op, and an operating point whose seeds no transient wrote."""
    written = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib":
            raise DeckError(f"deck line '{line}': .lib on a model library")
        if keyword == ".op":
            raise DeckError("deck has a bare .op")
        if keyword == "tran":
            written = 0
        elif keyword == "alterparam" and words[1].startswith("seed") and written is not None:
            written += 1
        elif keyword == "op":
            if written != seeds:
                raise DeckError(f"deck has an operating point seeded with {written or 0} of "
                                f"{seeds} nets from a transient")
            written = None
