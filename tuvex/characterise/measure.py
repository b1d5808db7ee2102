# ==============================================================================
# measure.py  tables and figures from a characterisation log
# ==============================================================================

import re

from tuvex.characterise.cells import LOADS_FF, SLEWS_NS, state_name
from tuvex.characterise.deck import SETTLED, STEP_LIMIT, names, points, state_names
from tuvex.spice.spicelog import LogError, values


class MeasureError(Exception):
    pass


ERROR_LINE = re.compile(r"^(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I)


def check_log(text, where):
    """The first ngspice error of a log, named by the step that it broke."""
    step = "the netlist"
    for line in text.splitlines():
        if line.startswith("step "):
            step = line[5:].strip()
            continue
        if ERROR_LINE.search(line.strip()):
            raise MeasureError(f"{where}, {step}: ngspice: {line.strip()}")
    if "step done" not in text.splitlines():
        raise MeasureError(f"{where}: ngspice stopped before the end of the deck (last step {step})")


def read(text, wanted, where, step):
    try:
        return values(text, wanted, where)
    except LogError as error:
        raise MeasureError(f"{error} ({step})") from None


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

def largest(leakage):
    """The state of largest static power, as (when, watts)."""
    if not leakage:
        raise MeasureError("no leakage state")
    when = max(leakage, key=lambda key: leakage[key])
    return when, leakage[when]


def leakage_states(cell, corner, text, where):
    leakage = {}
    for index, state in enumerate(cell.states()):
        when = state_name(state)
        measured = state_names(cell, index)
        step = f"leakage {when or 'state'}"
        found = read(text, list(measured.values()), where, step)
        for pin in cell.outputs:
            expected = cell.value(pin, state) * corner.vdd
            if abs(found[measured[pin]] - expected) > 0.1 * corner.vdd:
                raise MeasureError(f"{where}, {step}: {pin} holds {found[measured[pin]]:.3f} V, "
                                   f"not {expected:g} V")
        leakage[when] = found[measured["power"]]
    return leakage


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

def step_error(fine, coarse):
    """Relative error of a slew at the table's step against the reference."""
    if fine <= 0:
        raise MeasureError(f"reference slew {fine} s is not positive")
    return abs(coarse - fine) / fine


def arc_tables(cell, corner, text, where, leakage):
    vdd = corner.vdd
    runs = points(cell)
    tables = {}
    for arc in cell.arcs:
        tables[arc.name] = {"related": arc.related, "pin": arc.pin, "sense": arc.sense,
                            **{key: [[None] * len(LOADS_FF) for _ in SLEWS_NS]
                               for key in ("cell_rise", "cell_fall", "rise_transition",
                                           "fall_transition", "rise_power", "fall_power")}}
    charges = {}
    measured = {}
    for point in runs:
        wanted = names(point)
        step = point.describe()
        found = read(text, list(wanted.values()), where, step)
        measured[point.label] = {key: found[name] for key, name in wanted.items()}

        for edge in ("rise", "fall"):
            out = point.arc.output_edge(edge)
            level = vdd if out == "rise" else 0.0
            end = measured[point.label]["end", edge]
            if abs(end - level) > SETTLED * vdd:
                raise MeasureError(f"{where}, {step}: {point.arc.pin} reads {end:.3f} V at the end "
                                   f"of the input {edge}, not settled at {level:g} V")
            if measured[point.label]["slew", edge] <= 0:
                raise MeasureError(f"{where}, {step}: {point.arc.pin} slew is not positive")

    # time step against the reference run
    for point in runs:
        if not point.label.endswith("_ref"):
            continue
        table = measured[point.label.removesuffix("_ref") + "_00"]
        for edge in ("rise", "fall"):
            error = step_error(measured[point.label]["slew", edge], table["slew", edge])
            if error > STEP_LIMIT:
                raise MeasureError(f"{where}, arc {point.arc.name}, input {edge} at the first point: "
                                   f"slew is {error:.2%} off the reference step, over {STEP_LIMIT:.0%}")

    # tables
    for point in runs:
        if point.label.endswith("_ref"):
            continue
        i, j = (int(digit) for digit in point.label[-2:])
        table = tables[point.arc.name]
        figures = measured[point.label]
        for edge in ("rise", "fall"):
            out = point.arc.output_edge(edge)
            start, end = point.window(edge)
            after = {point.arc.related: 1 if edge == "rise" else 0}
            held = leakage[state_name(after)] * (end - start)
            energy = vdd * figures["energy", edge] - held
            if out == "rise":
                energy -= point.load * vdd ** 2
            table[f"cell_{out}"][i][j] = figures["delay", edge]
            table[f"{out}_transition"][i][j] = figures["slew", edge]
            table[f"{out}_power"][i][j] = energy
        if i == 0 and j == 0:
            charges.setdefault(point.arc.related, {})
            charges[point.arc.related]["rise"] = figures["charge", "rise"] / vdd
            charges[point.arc.related]["fall"] = -figures["charge", "fall"] / vdd

    for pin, pair in charges.items():
        for edge, value in pair.items():
            if value <= 0:
                raise MeasureError(f"{where}: {pin} {edge} capacitance {value:.3g} F is not positive")
    return tables, charges


# ------------------------------------------------------------------------------
# One cell at one corner
# ------------------------------------------------------------------------------

def results(cell, corner, text):
    """Every figure of the cell at the corner, in SI units."""
    where = f"{cell.name} at {corner.name}"
    check_log(text, where)
    leakage = leakage_states(cell, corner, text, where)
    tables, capacitance = arc_tables(cell, corner, text, where, leakage)
    return {
        "cell": cell.name,
        "corner": corner.name,
        "area": cell.area,
        "ports": cell.ports,
        "functions": cell.functions,
        "slews": [slew * 1e-9 for slew in SLEWS_NS],
        "loads": [load * 1e-15 for load in LOADS_FF],
        "arcs": list(tables.values()),
        "capacitance": capacitance,
        "leakage": leakage,
        "largest_leakage": list(largest(leakage)),
    }
