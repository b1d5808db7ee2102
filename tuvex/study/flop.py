# ==============================================================================
# flop.py  flip-flop bench: clock cost, CLK to Q and leakage
# ==============================================================================

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tuvex.characterise.cells import FLOPS, read_corners
from tuvex.characterise.deck import GMIN, LEAKAGE_STEP, LEAKAGE_TIME, OFF_GRID, STEP, WRITE_HOLD, WRITE_TIME
from tuvex.characterise.measure import ERROR_LINE
from tuvex.spice import corners
from tuvex.spice.spicelog import LogError, values

# ------------------------------------------------------------------------------
# Bench conditions
# ------------------------------------------------------------------------------

PERIOD     = 10e-9
RAMP       = 0.1e-9
FIRST_EDGE = 5e-9
LOAD       = 10e-15

# Integration windows open 1 ns before an edge and close 4 ns after it, just
# ahead of the next edge, by which time the cell has settled.
BEFORE = 1e-9
AFTER  = 4e-9

# Static runs measure the third clock cycle (rise at 25 ns). The toggle run
# writes a new bit every cycle and measures the edges at 35 ns (Q rises) and
# 45 ns (Q falls), and the energy of those two cycles.
STATIC_EDGE  = FIRST_EDGE + 2 * PERIOD
TOGGLE_EDGES = {"rise": FIRST_EDGE + 3 * PERIOD, "fall": FIRST_EDGE + 4 * PERIOD}

# A leakage state is written with the characteriser's clock and data edges,
# then held as an operating point seeded from the transient's last values.
WRITE_CLOCK = (WRITE_TIME, WRITE_TIME + WRITE_HOLD)
WRITE_DATA  = WRITE_TIME + 2 * WRITE_HOLD

# A net holds its level when it lies within this fraction of the supply of
# the rail that the state puts it at.
HELD = 0.1

SUPPLIES = ("vpwr", "vpb")
DONE     = "echo bench done"
PORTS    = "clk d q vgnd vnb vpb vpwr"
STATES   = [(data, clock, bit) for data in (0, 1) for clock in (0, 1) for bit in (0, 1)]


class BenchError(Exception):
    pass


def number(value):
    return f"{value:.10g}"


def state_label(state):
    data, clock, bit = state
    return f"d{data}c{clock}q{bit}"


# ------------------------------------------------------------------------------
# Storage nets
# ------------------------------------------------------------------------------

def storage(cell):
    """The flip-flop model of a cell, which names its storage nets."""
    if cell not in FLOPS:
        raise BenchError(f"{cell}: no storage nets are given for this cell")
    return FLOPS[cell]


def expected(cell, state):
    """Q and every storage net with the level (0 or 1) that a state puts on it.
    The master follows D while the clock is low and holds the bit while it is
    high; the slave and Q always hold the bit; a dynamic net has its level of
    each state, or none where it holds nothing."""
    data, clock, bit = state
    levels = {"q": bit}
    levels.update({net.lower(): level for net, level in storage(cell).levels(data, clock, bit).items()})
    return levels


def probe(net):
    return "v(q)" if net == "q" else f"v(xdut.{net})"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def preamble(cell, title, header, netlist):
    return [f"* {cell} {title}",
            f".include {header}",
            f".include {netlist}",
            f".option gmin={number(GMIN)}",
            "vvpwr vpwr 0 {vdd}",
            "vvpb  vpb  0 {vdd}",
            "vvgnd vgnd 0 0",
            "vvnb  vnb  0 0",
            f"xdut {PORTS} {cell}",
            f"cq q 0 {number(LOAD)}"]


def seeds(cell, bit, vdd):
    """.nodeset of a flip-flop that holds bit, with D at bit and the clock
    low, as at the start of every transient of the bench."""
    levels = expected(cell, (bit, 0, bit))
    return ".nodeset " + " ".join(f"{probe(net)}={number(level * vdd)}" for net, level in levels.items())


def clock_source():
    high = PERIOD / 2 - RAMP
    return f"vclk clk 0 pulse(0 {{vdd}} {number(FIRST_EDGE)} {number(RAMP)} {number(RAMP)} {number(high)} {number(PERIOD)})"


def supply_charge(name, start, end):
    return [f"meas tran {name}_{supply} integ i(v{supply}) from={number(start)} to={number(end)}"
            for supply in SUPPLIES]


def static_deck(cell, header, netlist, vdd, data):
    """D held at data: the clock pin's charge on each edge and the supply charge of one cycle."""
    rise, fall = STATIC_EDGE, STATIC_EDGE + PERIOD / 2
    start, end = rise - BEFORE, rise - BEFORE + PERIOD
    lines = preamble(cell, f"clock cost with D at {data}", header, netlist)
    lines += [clock_source(), f"vd d 0 {number(data * vdd)}", seeds(cell, data, vdd),
              ".control", "set num_threads=1",
              f"tran {number(STEP)} {number(end + OFF_GRID)} 0 {number(STEP)}",
              f"meas tran clk_rise integ i(vclk) from={number(start)} to={number(fall - BEFORE)}",
              f"meas tran clk_fall integ i(vclk) from={number(fall - BEFORE)} to={number(end)}",
              *supply_charge("cycle", start, end),
              f"meas tran q_start find v(q) at={number(start)}",
              f"meas tran q_end find v(q) at={number(end)}",
              DONE, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def toggle_deck(cell, header, netlist, vdd):
    """D toggling at mid-cycle: CLK to Q of both Q edges and the charge of those two cycles."""
    first, second = TOGGLE_EDGES["rise"], TOGGLE_EDGES["fall"]
    start, end = first - BEFORE, second - BEFORE + PERIOD
    high = PERIOD - RAMP
    middle = number(vdd / 2)
    lines = preamble(cell, "CLK to Q and clock cost with D toggling", header, netlist)
    lines += [clock_source(),
              f"vd d 0 pulse(0 {{vdd}} {number(FIRST_EDGE + PERIOD / 2)} {number(RAMP)} {number(RAMP)} "
              f"{number(high)} {number(2 * PERIOD)})",
              seeds(cell, 0, vdd),
              ".control", "set num_threads=1",
              f"tran {number(STEP)} {number(end + OFF_GRID)} 0 {number(STEP)}"]
    for edge, at in TOGGLE_EDGES.items():
        lines += [f"meas tran clk_to_q_{edge} trig v(clk) val={middle} td={number(at - BEFORE)} rise=1 "
                  f"targ v(q) val={middle} td={number(at - BEFORE)} {edge}=1",
                  f"meas tran clk_charge_{edge} integ i(vclk) from={number(at - BEFORE)} to={number(at + AFTER)}",
                  f"meas tran q_before_{edge} find v(q) at={number(at - BEFORE)}",
                  f"meas tran q_after_{edge} find v(q) at={number(at + AFTER)}"]
    lines += [*supply_charge("cycles", start, end), DONE, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_deck(cell, header, netlist, vdd, state):
    """Write one state by a transient, then hold it as an operating point
    seeded with .nodeset from the transient's end. A bare .op would be free
    to settle a latch at its metastable point."""
    data, clock, bit = state
    levels = expected(cell, state)
    nets = list(levels)

    # start seeds, or the state's own level for a net that holds nothing at the start
    start = {**levels, **expected(cell, (bit, 0, bit))}
    first, second = WRITE_CLOCK
    lines = preamble(cell, f"leakage of state {state_label(state)}", header, netlist)
    lines += [f".param c0=0 c1=1 c2={clock} d0={bit} d1={data}",
              ".param " + " ".join(f"seed_{net}={number(start[net] * vdd)}" for net in nets),
              f"vclk clk 0 pwl(0 {{c0*vdd}} {number(first)} {{c0*vdd}} {number(first + RAMP)} {{c1*vdd}} "
              f"{number(second)} {{c1*vdd}} {number(second + RAMP)} {{c2*vdd}})",
              f"vd d 0 pwl(0 {{d0*vdd}} {number(WRITE_DATA)} {{d0*vdd}} {number(WRITE_DATA + RAMP)} {{d1*vdd}})",
              ".nodeset " + " ".join(f"{probe(net)}={{seed_{net}}}" for net in nets),
              ".control", "set num_threads=1",
              f"tran {number(LEAKAGE_STEP)} {number(LEAKAGE_TIME)}"]
    for net in nets:
        lines += [f"meas tran end_{net} find {probe(net)} at={number(LEAKAGE_TIME)}",
                  f"alterparam seed_{net}=$&end_{net}"]

    # the operating point takes every source at time zero
    lines += [f"alterparam c0={clock}", f"alterparam c1={clock}", f"alterparam d0={data}",
              "reset", "op",
              "let power = -(v(vpwr)*i(vvpwr) + v(vpb)*i(vvpb) + v(clk)*i(vclk) + v(d)*i(vd))",
              "print power"]
    lines += [f"let level_{net} = {probe(net)}" for net in nets]
    lines += [f"print level_{net}" for net in nets]
    lines += [DONE, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def check_level(what, value, level, vdd):
    if abs(value - level * vdd) > HELD * vdd:
        raise BenchError(f"{what} is {value:.3f} V, not within {HELD:.0%} of {level * vdd:g} V")


def leakage(cell, logs, vdd):
    """Static power of each state, after checking that Q and every storage
    net hold the state that the transient wrote."""
    powers = {}
    for state in STATES:
        label = state_label(state)
        levels = expected(cell, state)
        found = values(logs[label], ["power", *(f"level_{net}" for net in levels)], f"state {label}")
        for net, level in levels.items():
            check_level(f"state {label}: {net}", found[f"level_{net}"], level, vdd)
        powers[state] = found["power"]
    return powers


def largest(figures):
    """The key of the largest value."""
    if not figures:
        raise BenchError("nothing to pick the largest of")
    return max(figures, key=lambda key: figures[key])


def static_figures(text, data, vdd, source):
    """CLK pin capacitance (F) and energy of one cycle before leakage (J), D static."""
    names = ["clk_rise", "clk_fall", "q_start", "q_end", *(f"cycle_{supply}" for supply in SUPPLIES)]
    found = values(text, names, source)
    for name in ("q_start", "q_end"):
        check_level(f"{source}: Q at {name.removeprefix('q_')}", found[name], data, vdd)

    # ngspice reads a source's current into its plus node, so drawn charge is negative
    rise, fall = -found["clk_rise"], -found["clk_fall"]
    if rise <= 0 or fall >= 0:
        raise BenchError(f"{source}: CLK draws {rise:.4g} C on its rise and {fall:.4g} C on its fall; "
                         "the rise must draw and the fall return charge")
    supply = -sum(found[f"cycle_{supply}"] for supply in SUPPLIES)
    return (rise - fall) / 2 / vdd, vdd * (supply + rise)


def toggle_figures(text, vdd, source):
    """CLK to Q of each Q edge (s) and energy per cycle before leakage (J)."""
    names = [f"{kind}_{edge}" for edge in TOGGLE_EDGES
             for kind in ("clk_to_q", "clk_charge", "q_before", "q_after")]
    found = values(text, names + [f"cycles_{supply}" for supply in SUPPLIES], source)
    for edge in TOGGLE_EDGES:
        after = 1 if edge == "rise" else 0
        check_level(f"{source}: Q before its {edge}", found[f"q_before_{edge}"], 1 - after, vdd)
        check_level(f"{source}: Q after its {edge}", found[f"q_after_{edge}"], after, vdd)
        if found[f"clk_to_q_{edge}"] <= 0:
            raise BenchError(f"{source}: CLK to Q of the Q {edge} reads {found[f'clk_to_q_{edge}']:.4g} s")
    delays = {edge: found[f"clk_to_q_{edge}"] for edge in TOGGLE_EDGES}
    supply = -sum(found[f"cycles_{supply}"] for supply in SUPPLIES)
    clock = -sum(found[f"clk_charge_{edge}"] for edge in TOGGLE_EDGES)
    return delays, vdd * (supply + clock) / 2


def leakage_energy(powers, states):
    """Energy of leakage over one cycle that spends half a period in each of
    two states, averaged over the pairs given."""
    return sum(powers[high] + powers[low] for high, low in states) / len(states) * PERIOD / 2


def figures(cell, logs, vdd):
    """Every printed figure, in the units of its name, from the logs of one corner."""
    return held_figures(logs, leakage(cell, logs, vdd), vdd)


def held_figures(logs, powers, vdd):
    """Every printed figure from the logs of one corner and the power of
    each state, which the caller has read and checked or chosen not to."""
    capacitance, energy = {}, {}
    for data in (0, 1):
        capacitance[data], energy[data] = static_figures(logs[f"static_d{data}"], data, vdd, f"static_d{data}")
        energy[data] -= leakage_energy(powers, [((data, 1, data), (data, 0, data))])
    delays, active = toggle_figures(logs["toggle"], vdd, "toggle")
    active -= leakage_energy(powers, [((1, 1, 1), (0, 0, 1)), ((0, 1, 0), (1, 0, 0))])

    worst_state = largest(powers)
    worst_edge = largest(delays)
    worst_data = largest(capacitance)
    return {
        "clk_to_q_ns":           delays[worst_edge] * 1e9,
        "clk_to_q_rise_ns":      delays["rise"] * 1e9,
        "clk_to_q_fall_ns":      delays["fall"] * 1e9,
        "clk_cap_ff":            capacitance[worst_data] * 1e15,
        "clk_cap_d0_ff":         capacitance[0] * 1e15,
        "clk_cap_d1_ff":         capacitance[1] * 1e15,
        "clk_energy_fj":         (energy[0] + energy[1]) / 2 * 1e15,
        "clk_energy_d0_fj":      energy[0] * 1e15,
        "clk_energy_d1_fj":      energy[1] * 1e15,
        "clk_energy_active_fj":  active * 1e15,
        "leakage_nw":            powers[worst_state] * 1e9,
        **{f"leakage_{state_label(state)}_nw": power * 1e9 for state, power in powers.items()},
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def decks(cell, header, netlist, vdd):
    found = {f"static_d{data}": static_deck(cell, header, netlist, vdd, data) for data in (0, 1)}
    found["toggle"] = toggle_deck(cell, header, netlist, vdd)
    found.update({state_label(state): state_deck(cell, header, netlist, vdd, state) for state in STATES})
    return found


def simulate(folder, name, text):
    """Run one deck in a folder of its own and return its log."""
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / f"{name}.sp").write_text(text)
    log = run / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    check_log(text, log, status)
    return text


def check_log(text, source, status=0):
    if status != 0:
        raise BenchError(f"{source}: ngspice exited {status}")
    for line in text.splitlines():
        if ERROR_LINE.search(line.strip()):
            raise BenchError(f"{source}: ngspice: {line.strip()}")
    if "bench done" not in text.splitlines():
        raise BenchError(f"{source}: ngspice stopped before the end of the deck")


def run(cell, header, netlist, folder, vdd, jobs):
    storage(cell)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path}: missing")
    texts = decks(cell, Path(header).resolve(), Path(netlist).resolve(), vdd)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(simulate, folder, name, text) for name, text in texts.items()}
        logs = {name: future.result() for name, future in futures.items()}
    return figures(cell, logs, vdd)


def local_header(corner, folder):
    """The models, temperature and supply of a corner of the locked limits,
    written as signoff writes its header, for runs outside signoff."""
    found = [entry for entry in read_corners() if entry.name == corner]
    if not found:
        raise BenchError(f"{corner}: not a corner of the locked limits")
    entry = found[0]
    lines = [f"* {entry.name}", *corners.section(entry.process, corners.library()),
             f".temp {number(entry.temp)}", f".param vdd={number(entry.vdd)}"]
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path, entry.vdd


def bench_arguments(parser):
    """The arguments of a bench command, which signoff gives as SIGNOFF_ variables."""
    parser.add_argument("cell", help="the flip-flop, as the bench's cell")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and supply of the corner (signoff's SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the extracted cell (signoff's SIGNOFF_NETLIST)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply in V")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tuvex.study.flop")
    bench_arguments(parser)
    parser.add_argument("--corner", help="a corner of the locked limits, for a run outside signoff; "
                                             "writes the header and sets the supply")
    args = parser.parse_args(argv)
    if args.corner and args.dir is None:
        parser.error("--corner needs --dir")
    for name in ("netlist", "dir") + (() if args.corner else ("header", "vdd")):
        if getattr(args, name) is None:
            parser.error(f"--{name} is not given and its SIGNOFF_ variable is not set")

    try:
        header, vdd = (local_header(args.corner, args.dir) if args.corner
                       else (args.header, float(args.vdd)))
        found = run(args.cell, header, args.netlist, args.dir, vdd, args.jobs)
    except (BenchError, LogError, corners.CornerError) as error:
        print(f"tuvex.study.flop: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
