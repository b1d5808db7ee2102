# ==============================================================================
# test_flop_hand.py  flip-flop CLK to Q against a hand estimate
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

import pytest
from flop_liberty import CELL, clk_to_q_arc

from tuvex.characterise import cells
from tuvex.spice import corners, spicelog

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
CORNER    = next(corner for corner in cells.read_corners() if corner.process == "tt")
LIBERTY   = ROOT / "build" / "lib" / f"tuvex__{CORNER.name}.lib"

# Table point: fastest CLK slew, largest load
SLEW = 0.05e-9
LOAD = 60e-15

# Slew thresholds 20 to 80 %
SPAN = 0.6

EPSILON_0 = 8.854e-12
SUPPLIES  = {"vpwr": 1, "vpb": 1, "vgnd": 0, "vnb": 0}

# Stages from CLK rise to Q. Each names the net that it drives, that net's
# edge, the driving devices as (kind, gate, channel nets, count) and the gates
# held at their final level, in vdd.
CLOCK = [
    ("clkb", "fall", [("nfet", "clk", {"vgnd", "clkb"}, 1)], {"clk": 1}),
    ("clki", "rise", [("pfet", "clkb", {"vpwr", "clki"}, 1)], {"clkb": 0}),
]
SLAVE_GATE = [("pfet", "clkb", {"m2", "s1"}, 1), ("nfet", "clki", {"m2", "s1"}, 1)]
STAGES = {
    "rise": CLOCK + [
        ("s1", "rise", [("pfet", "m1", {"vpwr", "m2"}, 1), *SLAVE_GATE], {"m1": 0, "clkb": 0, "clki": 1}),
        ("s2", "fall", [("nfet", "s1", {"vgnd", "s2"}, 1)], {"s1": 1}),
        ("q", "rise", [("pfet", "s2", {"vpwr", "q"}, 2)], {"s2": 0}),
    ],
    "fall": CLOCK + [
        ("s1", "fall", [("nfet", "m1", {"vgnd", "m2"}, 1), *SLAVE_GATE], {"m1": 1, "clkb": 0, "clki": 1}),
        ("s2", "rise", [("pfet", "s1", {"vpwr", "s2"}, 1)], {"s1": 0}),
        ("q", "fall", [("nfet", "s2", {"vgnd", "q"}, 2)], {"s2": 1}),
    ],
}

# Each stage is C * vdd / 2 over the mean current of its drivers from the rail
# to mid-swing. Only CLK is a fast ramp. Every other stage is driven by a ramp
# of C * vdd / I, and its devices reach full current only once that ramp has
# passed, so a quarter of the driving ramp is added to each stage. Gates count
# as oxide capacitance times drawn area, wiring as the extracted capacitors.
#
# At 0.05 ns and 60 fF a transient of the extracted netlist reads 1.16 (rise)
# and 1.18 (fall) times the estimate at tt, and 1.20 and 1.22 at ss. Left out
# are the junctions, which ngspice puts at 0.35 to 0.88 fF a node (0.65 fF on
# Q), the coupling of S1 to S2 and the slave's feedback gate, which still
# holds S1 while CLKI rises. All of these slow the cell, so the band is placed
# above 1. Oxide times drawn area overstates the gate load, which offsets part
# of them (ngspice gives 3.1 fF of gate on S2 at rest, against 6.8 fF). A
# factor of 2 reads 0.59 or 2.3.
#
# cell_rise and cell_fall differ by 1 %, so a swap of the two moves each by
# 1 % and cannot be caught from the delays. The Q transitions differ by 24 %
# and carry the edge check instead. Their estimate is the load over the mean
# output current from 20 to 80 %, and reads 1.08 for both edges at tt and 1.10
# at ss. A swap reads 0.87 and 1.34, a factor of 2 reads 0.54 or 2.2. At 15 fF
# the S2 ramp is as long as that of Q and the transition reads up to 1.5, which
# is why the largest load is used.
DELAY_LOW  = 1.05
DELAY_HIGH = 1.35
SLEW_LOW   = 1.0
SLEW_HIGH  = 1.2


class EstimateError(Exception):
    pass


def built(path, hint="run make lib"):
    if not path.is_file():
        pytest.fail(f"{path} is missing, {hint}")
    return path.read_text()


def extracted():
    return built(EXTRACTED, f"run signoff extract signoff/tuvex.toml {CELL}")


def run(directory, name, lines):
    (directory / f"{name}.sp").write_text("\n".join(lines) + "\n")
    log = directory / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    assert status == 0, f"ngspice exited {status}, see {log}"
    return log


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def devices(netlist):
    """Every device of the extracted netlist, nets in lower case."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        kind = re.search(r"[np]fet", words[5])
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if not kind or "w" not in sizes or "l" not in sizes:
            raise EstimateError(f"cannot read device line '{line.strip()}'")
        found.append({"name": words[0].lower(), "drain": words[1].lower(), "gate": words[2].lower(),
                      "source": words[3].lower(), "body": words[4].lower(), "kind": kind.group(),
                      "model": words[5], "rest": words[6:],
                      "area": float(sizes["w"]) * float(sizes["l"]) * 1e-12})
    return found


def drivers(found, picks):
    chosen = []
    for kind, gate, channel, count in picks:
        hits = [device for device in found if device["kind"] == kind and device["gate"] == gate
                and {device["drain"], device["source"]} == channel]
        if len(hits) != count:
            raise EstimateError(f"{len(hits)} {kind} devices with gate {gate} between "
                                f"{' and '.join(sorted(channel))}, not {count}")
        chosen += hits
    return chosen


def wiring(netlist, net):
    """Extracted capacitance from net to every other net."""
    total = 0.0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("c") and net in (words[1].lower(), words[2].lower()):
            total += float(words[3])
    return total


# ------------------------------------------------------------------------------
# Device currents
# ------------------------------------------------------------------------------

def sweep(edge, vdd, low, high):
    """Start and stop of a drain sweep over part of an edge, in V."""
    return (low * vdd, high * vdd) if edge == "rise" else ((1 - low) * vdd, (1 - high) * vdd)


def current_deck(edge, found, vdd, temp):
    """The drivers of every stage on nets of their own, each stage's net swept."""
    lines = [f"* {CELL} stage currents, Q {edge}, hand estimate",
             *corners.section(CORNER.process, corners.library()),
             f".temp {temp:g}",
             *(f"v{net} {net} 0 {level * vdd:g}" for net, level in SUPPLIES.items())]
    control = [".control", "set num_threads=1"]
    placed = {}
    output = None

    for index, (net, net_edge, picks, held) in enumerate(STAGES[edge]):
        prefix = f"stage{index}_"

        def local(name):
            return name if name in SUPPLIES else prefix + name

        for device in drivers(found, picks):
            name = f"x{prefix}{device['name']}"
            lines.append(" ".join([name, local(device["drain"]), local(device["gate"]),
                                   local(device["source"]), device["body"], device["model"], *device["rest"]]))
            placed.setdefault(device["kind"], f"m.{name}.m{device['model'].lower()}")
        lines += [f"v{prefix}{gate} {prefix}{gate} 0 {level * vdd:g}" for gate, level in held.items()]

        start, stop = sweep(net_edge, vdd, 0, 0.5)
        lines.append(f"v{prefix}sweep {prefix}{net} 0 {start:g}")
        if net == "q":
            output = f"v{prefix}sweep"
        control += [f"dc v{prefix}sweep {start:g} {stop:g} {(stop - start) / 33:g}",
                    f"let current{index} = mean(abs(i(v{prefix}sweep)))",
                    f"print current{index}"]

    # output from 20 to 80 %
    start, stop = sweep(edge, vdd, 0.2, 0.8)
    control += [f"dc {output} {start:g} {stop:g} {(stop - start) / 33:g}",
                f"let output = mean(abs(i({output})))",
                "print output"]

    # oxide of each kind
    control += [f"showmod {placed[kind]} : toxe epsrox" for kind in ("nfet", "pfet")]
    return lines + control + [".endc", ".end"]


def oxide(text, source):
    """Oxide capacitance per area of nfet and pfet from two showmod listings."""
    thickness = re.findall(r"^\s*toxe\s+(\S+)", text, flags=re.M)
    permittivity = re.findall(r"^\s*epsrox\s+(\S+)", text, flags=re.M)
    if len(thickness) != 2 or len(permittivity) != 2:
        raise EstimateError(f"{source}: {len(thickness)} toxe and {len(permittivity)} epsrox listings, not 2")
    return {kind: float(relative) * EPSILON_0 / float(tox)
            for kind, tox, relative in zip(("nfet", "pfet"), thickness, permittivity)}


def stage_currents(directory, edge, netlist, vdd, temp):
    log = run(directory, f"currents_{edge}", current_deck(edge, devices(netlist), vdd, temp))
    names = [f"current{index}" for index in range(len(STAGES[edge]))] + ["output"]
    values = spicelog.read(log, names)
    return [values[name] for name in names[:-1]], values["output"], oxide(log.read_text(), log)


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def estimate(edge, netlist, currents, output, capacitance, vdd, load):
    """CLK to Q delay and Q transition, in s, with each stage's share."""
    found = devices(netlist)
    loads = {}
    for net, _, _, _ in STAGES[edge]:
        gates = sum(capacitance[device["kind"]] * device["area"] for device in found if device["gate"] == net)
        loads[net] = wiring(netlist, net) + gates + (load if net == "q" else 0.0)

    ramp = SLEW / SPAN
    delay = 0.0
    shares = []
    for (net, _, _, _), current in zip(STAGES[edge], currents):
        stage = loads[net] * vdd / 2 / current + ramp / 4
        shares.append((net, loads[net], stage))
        delay += stage
        ramp = loads[net] * vdd / current
    return delay, loads["q"] * SPAN * vdd / output, shares


@pytest.fixture(scope="module")
def estimates(tmp_path_factory):
    directory = tmp_path_factory.mktemp("hand")
    netlist = extracted()
    found = {}
    for edge in ("rise", "fall"):
        currents, output, capacitance = stage_currents(directory, edge, netlist, CORNER.vdd, CORNER.temp)
        delay, transition, shares = estimate(edge, netlist, currents, output, capacitance, CORNER.vdd, LOAD)
        found[edge] = {"delay": delay, "transition": transition}
        print(f"\nQ {edge} estimate at {CORNER.name}: " + ", ".join(
            f"{net} {total * 1e15:.2f} fF {stage * 1e9:.3f} ns" for net, total, stage in shares)
              + f"; delay {delay * 1e9:.4f} ns, transition {transition * 1e9:.4f} ns")
    return found


def check(table, estimates):
    """Failure lines of delays and transitions outside their bands."""
    failures = []
    for edge in ("rise", "fall"):
        for figure, low, high in (("delay", DELAY_LOW, DELAY_HIGH), ("transition", SLEW_LOW, SLEW_HIGH)):
            ratio = table[edge][figure] / estimates[edge][figure]
            if not low < ratio < high:
                failures.append(f"Q {edge} {figure} {table[edge][figure] * 1e9:.4f} ns, estimate "
                                f"{estimates[edge][figure] * 1e9:.4f} ns, ratio {ratio:.3f} outside {low} to {high}")
    return failures


# ------------------------------------------------------------------------------
# Liberty table point
# ------------------------------------------------------------------------------

def index(table, library, name, value):
    """Position of value in a table's index, or in its template's."""
    source = table if table.get(name) is not None else library.get_groups("lu_table_template", table.args[0])[0]
    values = source.get_array(name)
    hits = [position for position, entry in enumerate(values[0]) if math.isclose(entry, value, rel_tol=1e-6)]
    if len(hits) != 1:
        pytest.fail(f"{name} of {table.args[0]} has no entry {value:g}")
    return hits[0]


def table_point(text, source):
    """Delays and transitions of CLK to Q at the table point, in s."""
    library, arc = clk_to_q_arc(text, source)
    point = {}
    for edge in ("rise", "fall"):
        point[edge] = {}
        for figure, group in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
            tables = arc.get_groups(group)
            if len(tables) != 1:
                pytest.fail(f"{source}: CLK to Q has {len(tables)} {group} tables")
            row = index(tables[0], library, "index_1", SLEW * 1e9)
            column = index(tables[0], library, "index_2", LOAD * 1e12)
            point[edge][figure] = tables[0].get_array("values")[row, column] * 1e-9
    return point


def test_liberty_clk_to_q_matches_hand_estimate(estimates):
    point = table_point(built(LIBERTY), LIBERTY)
    for edge in ("rise", "fall"):
        print(f"Liberty Q {edge}: delay {point[edge]['delay'] * 1e9:.4f} ns, "
              f"transition {point[edge]['transition'] * 1e9:.4f} ns")
    failures = check(point, estimates)
    assert not failures, f"{LIBERTY}: " + "; ".join(failures)


# ------------------------------------------------------------------------------
# Transient of the extracted netlist
# ------------------------------------------------------------------------------

def transient_deck(edge, vdd, temp):
    """D set long before, the latches written with Q at the other level, CLK rising."""
    data = 1 if edge == "rise" else 0
    state = {"db": 1 - data, "m1": 1 - data, "m2": data, "mf": 1 - data,
             "s1": 1 - data, "s2": data, "sf": 1 - data, "q": 1 - data}
    start = 0.2e-9
    stop = start + SLEW / SPAN + 3e-9
    nodes = " ".join(f"v({net})={level * vdd:g}" if net == "q" else f"v(xdut.{net})={level * vdd:g}"
                     for net, level in state.items())
    return [f"* {CELL} CLK to Q, Q {edge}",
            *corners.section(CORNER.process, corners.library()),
            ".option gmin=1e-15",
            f".temp {temp:g}",
            f".include {EXTRACTED}",
            *(f"v{net} {net} 0 {level * vdd:g}" for net, level in SUPPLIES.items()),
            f"vclk clk 0 pwl(0 0 {start:g} 0 {start + SLEW / SPAN:g} {vdd:g})",
            f"vd d 0 {data * vdd:g}",
            f"xdut clk d q vgnd vnb vpb vpwr {CELL}",
            f"cload q 0 {LOAD:g}",
            f".ic {nodes}",
            ".control",
            "set num_threads=1",
            f"tran 1e-12 {stop:g} 0 1e-12",
            f"meas tran q_start find v(q) at={start:g}",
            f"meas tran q_end find v(q) at={stop:g}",
            f"meas tran delay trig v(clk) val={vdd / 2:g} rise=1 targ v(q) val={vdd / 2:g} {edge}=1",
            f"meas tran transition trig v(q) val={sweep(edge, vdd, 0.2, 0.8)[0]:g} {edge}=1 "
            f"targ v(q) val={sweep(edge, vdd, 0.2, 0.8)[1]:g} {edge}=1",
            ".endc",
            ".end"]


@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    extracted()
    directory = tmp_path_factory.mktemp("transient")
    vdd = CORNER.vdd
    found = {}
    for edge in ("rise", "fall"):
        log = run(directory, f"clk_to_q_{edge}", transient_deck(edge, vdd, CORNER.temp))
        values = spicelog.read(log, ["q_start", "q_end", "delay", "transition"])

        # Q must leave the written level and settle at the other
        final = vdd if edge == "rise" else 0.0
        assert abs(values["q_start"] - (vdd - final)) < 0.1 * vdd, f"{log}: Q starts at {values['q_start']:.3f} V"
        assert abs(values["q_end"] - final) < 0.01 * vdd, f"{log}: Q ends at {values['q_end']:.3f} V"

        found[edge] = {"delay": values["delay"], "transition": values["transition"]}
        print(f"\ntransient Q {edge} at {CORNER.name}: delay {values['delay'] * 1e9:.4f} ns, "
              f"transition {values['transition'] * 1e9:.4f} ns")
    return found


def test_netlist_transient_matches_hand_estimate(estimates, transient):
    failures = check(transient, estimates)
    assert not failures, "; ".join(failures)


# ------------------------------------------------------------------------------
# Band
# ------------------------------------------------------------------------------

def doctored(table, case):
    rise, fall = table["rise"], table["fall"]
    if case == "delays doubled":
        return {edge: {**table[edge], "delay": 2 * table[edge]["delay"]} for edge in table}
    if case == "delays halved":
        return {edge: {**table[edge], "delay": table[edge]["delay"] / 2} for edge in table}
    if case == "transitions doubled":
        return {edge: {**table[edge], "transition": 2 * table[edge]["transition"]} for edge in table}
    if case == "transitions swapped":
        return {"rise": {**rise, "transition": fall["transition"]}, "fall": {**fall, "transition": rise["transition"]}}
    if case == "edges swapped":
        return {"rise": fall, "fall": rise}
    raise ValueError(case)


# The delays swapped alone move by 1 % and pass, as the bands above explain
@pytest.mark.parametrize("case", ["delays doubled", "delays halved", "transitions doubled",
                                  "transitions swapped", "edges swapped"])
def test_band_catches_a_doctored_table(estimates, transient, case):
    assert check(doctored(transient, case), estimates)


@pytest.mark.parametrize("figure, ratio, passes", [
    ("delay", DELAY_LOW + 0.01, True),
    ("delay", DELAY_LOW - 0.01, False),
    ("delay", DELAY_HIGH - 0.01, True),
    ("delay", DELAY_HIGH + 0.01, False),
    ("transition", SLEW_LOW + 0.01, True),
    ("transition", SLEW_LOW - 0.01, False),
    ("transition", SLEW_HIGH - 0.01, True),
    ("transition", SLEW_HIGH + 0.01, False),
])
def test_band_limits(figure, ratio, passes):
    reference = {edge: {"delay": 0.7e-9, "transition": 0.35e-9} for edge in ("rise", "fall")}
    table = {edge: {name: 1.1 * value for name, value in figures.items()} for edge, figures in reference.items()}
    table["fall"][figure] = ratio * reference["fall"][figure]
    failures = check(table, reference)
    assert not failures if passes else len(failures) == 1


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

LIBRARY = """library ("probe") {
  lu_table_template ("delay_template_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("%s");
    index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
  }
  cell ("%s") {
    pin ("Q") {
      direction : output;
      timing () {
        %s
      }
    }
  }
}
"""
SLEWS = "0.05, 0.15, 0.4, 0.8, 1.5"
ROWS  = ", ".join(['"0.5, 0.5, 0.6, 0.7, 0.8"'] * 5)
ARC   = 'related_pin : "CLK";\ntiming_type : rising_edge;\n' + "".join(
    f'{group} ("delay_template_5x5") {{ values ({ROWS}); }}\n'
    for group in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))


def test_table_point_is_read_in_seconds():
    point = table_point(LIBRARY % (SLEWS, CELL, ARC), "probe.lib")
    assert point["rise"]["delay"] == pytest.approx(0.8e-9, rel=1e-6, abs=0)
    assert point["fall"]["transition"] == pytest.approx(0.8e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("slews, cell, arc, message", [
    (SLEWS, "tuvex__inv_1", ARC, "run make lib"),
    (SLEWS, CELL, ARC.replace("cell_fall", "cell_fell"), "0 cell_fall tables"),
    ("0.1, 0.15, 0.4, 0.8, 1.5", CELL, ARC, "no entry 0.05"),
    (SLEWS, CELL, ARC.replace('related_pin : "CLK";', ""), "0 rising_edge arcs"),
    (SLEWS, CELL, ARC.replace("rising_edge", "falling_edge"), "0 rising_edge arcs"),
])
def test_liberty_without_the_point_fails(slews, cell, arc, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        table_point(LIBRARY % (slews, cell, arc), "probe.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run make lib"):
        built(tmp_path / LIBERTY.name)


def test_netlist_without_a_stage_device_fails():
    netlist = "\n".join(line for line in extracted().splitlines() if not line.startswith("X2 "))
    with pytest.raises(EstimateError, match="0 nfet devices with gate s1"):
        drivers(devices(netlist), STAGES["rise"][3][2])


def test_garbled_device_line_fails():
    with pytest.raises(EstimateError, match="cannot read"):
        devices("X0 m1 clkb db VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.0588 l=0.5\n")


def test_missing_showmod_listing_fails():
    with pytest.raises(EstimateError, match="1 toxe"):
        oxide("   toxe   1.16e-08\n   epsrox   3.9\n", "probe.log")
