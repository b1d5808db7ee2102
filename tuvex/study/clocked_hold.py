# ==============================================================================
# clocked_hold.py  Liberty hold against a clocked re-simulation
# ==============================================================================

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tuvex.characterise.deck import GMIN, OFF_GRID, STEP, ramp
from tuvex.characterise.search import FAILED
from tuvex.spice import corners
from tuvex.spice.spicelog import NUMBER
from tuvex.study.flop import BenchError, bench_arguments, check_log, expected, local_header, number, simulate
from tuvex.views.verilog import CHECK_AXES, CHECK_GRID, CHECK_MIDDLE, VerilogError, read, read_table

# ------------------------------------------------------------------------------
# Bench conditions
# ------------------------------------------------------------------------------

# A first clock pulse stores the other bit, and the clock is low again before
# D moves to the tested bit AHEAD of the tested edge. Times are 50 % points.
FIRST_RISE = 1e-9
FIRST_FALL = 3e-9
AHEAD      = 4e-9
EDGE       = 8e-9
WINDOW     = 4e-9
LOAD       = 15e-15

# The reference flip-flop shares the clock and has its D edge AHEAD of the
# tested edge at this slew, with nothing after it.
REFERENCE_SLEW = 0.05e-9

# The datasheet's definition of a hold that works, and the bound on the table.
# They are kept apart from the characteriser's, so that a change there shows here.
PUSH_OUT   = 0.10
CORRECT    = 0.10
SHARE      = 0.05
STEP_HOLD  = 5e-12
STEPS      = 20

PORTS = "clk {d} {q} vgnd vnb vpb vpwr"
EDGES = {"rise": ("rise_constraint", 0), "fall": ("fall_constraint", 1)}
DONE  = "echo bench done"


# ------------------------------------------------------------------------------
# Liberty entries
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    """The middle hold entry of one D edge, in seconds."""
    edge:  str
    value: float
    data:  float
    clock: float

    @property
    def bit(self):
        """The bit that the clock edge stores: D rising after it means it stored a 0."""
        return EDGES[self.edge][1]

    @property
    def bound(self):
        return SHARE * abs(self.value) + STEP_HOLD


def hold_entries(path, cell):
    """The middle entries of the cell's hold tables, D rising and falling."""
    try:
        library = read(path)
    except VerilogError as error:
        raise BenchError(str(error)) from None
    unit = str(library.get("time_unit")).strip('"').lower()
    if unit != "1ns":
        raise BenchError(f"{path}: time unit {unit}, not 1ns")
    found = library.get_groups("cell", cell)
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} cells {cell}, not one")
    holds = [timing for pin in found[0].get_groups("pin", "D") for timing in pin.get_groups("timing")
             if str(timing.get("timing_type")).strip('"') == "hold_rising"
             and str(timing.get("related_pin")).strip('"') == "CLK"]
    if len(holds) != 1:
        raise BenchError(f"{path}: {cell} has {len(holds)} hold_rising groups of D on CLK, not one")

    entries = {}
    for edge, (table_name, _) in EDGES.items():
        tables = holds[0].get_groups(table_name)
        if len(tables) != 1:
            raise BenchError(f"{path}: {cell} hold has {len(tables)} {table_name} tables, not one")
        try:
            data, clock, rows = read_table(library, tables[0], f"{cell} hold", CHECK_GRID, CHECK_AXES)
        except VerilogError as error:
            raise BenchError(str(error)) from None
        entries[edge] = Entry(edge, rows[CHECK_MIDDLE][CHECK_MIDDLE] * 1e-9, data[CHECK_MIDDLE] * 1e-9,
                              clock[CHECK_MIDDLE] * 1e-9)
    return entries


# ------------------------------------------------------------------------------
# Trial deck
# ------------------------------------------------------------------------------

def pwl(levels, times, rise):
    """A PWL source from rail levels (0 or 1) and the 50 % times of its edges."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for index, time in enumerate(times):
        points.append(f"{number(time - rise / 2)} {{{levels[index]}*vdd}}")
        points.append(f"{number(time + rise / 2)} {{{levels[index + 1]}*vdd}}")
    return f"pwl({' '.join(points)})"


def edges_apart(name, times, rise):
    for earlier, later in zip(times, times[1:]):
        if later - earlier <= rise:
            raise BenchError(f"{name}: edges at {number(earlier)} and {number(later)} s overlap")


def schedule(entry, offset):
    """The clock, the tested D and the reference D as (levels, 50 % times, ramp)."""
    bit, clock_ramp, data_ramp = entry.bit, ramp(entry.clock), ramp(entry.data)
    clock = ((0, 1, 0, 1), (FIRST_RISE, FIRST_FALL, EDGE), clock_ramp)
    data = ((1 - bit, bit, 1 - bit), (EDGE - AHEAD, EDGE + offset), data_ramp)
    reference = ((1 - bit, bit), (EDGE - AHEAD,), ramp(REFERENCE_SLEW))
    if FIRST_RISE - clock_ramp / 2 <= 0:
        raise BenchError(f"a clock ramp of {number(clock_ramp)} s starts before time zero")
    edges_apart("CLK", clock[1], clock_ramp)
    edges_apart("D", data[1], data_ramp)
    for name, (_, times, rise) in (("D", data), ("the reference D", reference)):
        if FIRST_FALL + clock_ramp / 2 >= times[0] - rise / 2:
            raise BenchError(f"{name} moves before the first clock pulse has ended")
    return clock, data, reference


def seeds(cell, instance, q, bit, vdd):
    """The start of a flip-flop that holds bit, with D at the other bit and CLK low."""
    levels = expected(cell, (1 - bit, 0, bit))
    probes = [f"v({q})={number(levels.pop('q') * vdd)}"]
    probes += [f"v({instance}.{net})={number(level * vdd)}" for net, level in levels.items()]
    return ".nodeset " + " ".join(probes)


def trial_deck(cell, header, netlist, vdd, entry, offset):
    clock, data, reference = schedule(entry, offset)
    bit = entry.bit
    stop = EDGE + WINDOW
    middle = number(vdd / 2)
    after = number(EDGE - 1e-9)
    before = number(EDGE - clock[2] / 2 - 10e-12)
    q_edge = "rise" if bit else "fall"
    lines = [f"* {cell} hold of D {entry.edge} at {offset * 1e9:.4g} ns after a clocked history",
             f".include {header}",
             f".include {netlist}",
             f".option gmin={number(GMIN)}",
             "vvpwr vpwr 0 {vdd}",
             "vvpb  vpb  0 {vdd}",
             "vvgnd vgnd 0 0",
             "vvnb  vnb  0 0",
             f"vclk clk 0 {pwl(*clock)}",
             f"vd_dut d_dut 0 {pwl(*data)}",
             f"vd_ref d_ref 0 {pwl(*reference)}"]
    for name in ("dut", "ref"):
        lines += [f"x{name} {PORTS.format(d=f'd_{name}', q=f'q_{name}')} {cell}",
                  f"cq_{name} q_{name} 0 {number(LOAD)}",
                  seeds(cell, f"x{name}", f"q_{name}", bit, vdd)]
    lines += [".control", "set num_threads=1",
              f"tran {number(STEP)} {number(stop + OFF_GRID)} 0 {number(STEP)}"]
    for name in ("dut", "ref"):
        lines += [f"meas tran before_{name} find v(q_{name}) at={before}",
                  f"meas tran delay_{name} trig v(clk) val={middle} td={after} rise=1 "
                  f"targ v(q_{name}) val={middle} td={after} {q_edge}=1",
                  f"meas tran end_{name} find v(q_{name}) at={number(stop - 10e-12)}"]
    lines += [DONE, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Judging a trial
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Outcome:
    delay:     float
    reference: float
    end:       float
    works:     bool


def log_values(text, source):
    """Every figure of a trial's log, with None for a delay whose measure failed."""
    check_log(text, source)
    failed = set(FAILED.findall(text))
    found = {}
    for name in ("before_dut", "before_ref", "delay_dut", "delay_ref", "end_dut", "end_ref"):
        hits = re.findall(rf"^{name}\s*=\s*(\S+)", text, flags=re.M)
        if not hits and name == "delay_dut" and name in failed:
            found[name] = None
            continue
        if len(hits) != 1 or not re.fullmatch(NUMBER, hits[0]):
            raise BenchError(f"{source}: no single value of {name}")
        found[name] = float(hits[0])
    return found


def judge(found, bit, vdd, source):
    """Whether the tested flip-flop stored its bit within the push-out of the reference."""
    for name in ("before_dut", "before_ref"):
        if abs(found[name] - (1 - bit) * vdd) > CORRECT * vdd:
            raise BenchError(f"{source}: {name.replace('_', ' of ')} is {found[name]:.3f} V, so the first "
                             f"clock pulse did not store {1 - bit}")
    if abs(found["end_ref"] - bit * vdd) > CORRECT * vdd or found["delay_ref"] <= 0:
        raise BenchError(f"{source}: the reference flip-flop did not store {bit}")
    delay = found["delay_dut"]
    stored = abs(found["end_dut"] - bit * vdd) <= CORRECT * vdd
    works = stored and delay is not None and delay <= (1 + PUSH_OUT) * found["delay_ref"]
    return Outcome(delay, found["delay_ref"], found["end_dut"], works)


def describe(entry, offset, outcome):
    delay = "no CLK to Q" if outcome.delay is None else (
        f"CLK to Q {outcome.delay * 1e12:.2f} ps against {outcome.reference * 1e12:.2f} ps "
        f"({(outcome.delay / outcome.reference - 1) * 100:+.2f} %)")
    return (f"# hold of D {entry.edge} at {offset * 1e9:.4g} ns: {delay}, Q ends at {outcome.end:.3f} V, "
            + ("works" if outcome.works else "fails"))


# ------------------------------------------------------------------------------
# Search and figures
# ------------------------------------------------------------------------------

def boundary(works, start, step=STEP_HOLD, count=STEPS):
    """The least offset that works, stepping by step from start towards the turn.

    A start that works steps down until an offset fails, one that fails steps
    up until one works. No turn within count steps fails.
    """
    first = works(start)
    direction = -1 if first else 1
    previous = start
    for index in range(1, count + 1):
        offset = round((start + direction * index * step) / 1e-12) * 1e-12
        if works(offset) != first:
            return previous if first else offset
        previous = offset
    raise BenchError(f"the result does not turn within {count} steps of {step * 1e12:g} ps "
                     f"from {start * 1e9:.4g} ns")


def figures(entry, found):
    """The printed figures of one D edge, with the error in % of its bound."""
    error = abs(entry.value - found)
    return {f"hold_{entry.edge}_liberty_ns":   entry.value * 1e9,
            f"hold_{entry.edge}_works_ns":     found * 1e9,
            f"hold_{entry.edge}_bound_ns":     entry.bound * 1e9,
            f"hold_{entry.edge}_error_pct":    error / entry.bound * 100}


def search(cell, header, netlist, folder, vdd, entry):
    """The least working hold of one D edge, and a line for each trial."""
    lines = []

    def works(offset):
        name = f"{entry.edge}_{round(offset * 1e12):+d}ps"
        text = simulate(folder, name, trial_deck(cell, header, netlist, vdd, entry, offset))
        source = Path(folder) / name / f"{name}.log"
        outcome = judge(log_values(text, source), entry.bit, vdd, source)
        lines.append(describe(entry, offset, outcome))
        return outcome.works

    return boundary(works, entry.value), lines


def run(cell, header, netlist, folder, vdd, library, jobs):
    for path in (header, netlist, library):
        if not Path(path).is_file():
            raise BenchError(f"{path}: missing")
    entries = hold_entries(library, cell)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {edge: pool.submit(search, cell, header, netlist, folder, vdd, entry)
                   for edge, entry in entries.items()}
        results = {edge: future.result() for edge, future in futures.items()}
    printed, found = [], {}
    for edge, (works_from, lines) in results.items():
        printed += lines
        found.update(figures(entries[edge], works_from))
    return printed, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tuvex.study.clocked_hold")
    bench_arguments(parser)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="the corner, which names the Liberty file")
    parser.add_argument("--local", action="store_true",
                        help="a run outside signoff: write the corner's header and set the supply")
    parser.add_argument("--lib", help="the Liberty file (default build/lib/tuvex__CORNER.lib)")
    args = parser.parse_args(argv)
    for name in ("netlist", "dir", "corner") + (() if args.local else ("header", "vdd")):
        if getattr(args, name) is None:
            parser.error(f"--{name} is not given and its SIGNOFF_ variable is not set")

    library = args.lib or f"build/lib/tuvex__{args.corner}.lib"
    try:
        header, vdd = (local_header(args.corner, args.dir) if args.local
                       else (args.header, float(args.vdd)))
        printed, found = run(args.cell, header, args.netlist, args.dir, vdd, library, args.jobs)
    except (BenchError, corners.CornerError) as error:
        print(f"tuvex.study.clocked_hold: {error}", file=sys.stderr)
        return 1
    for line in printed:
        print(line)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
