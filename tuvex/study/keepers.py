# ==============================================================================
# keepers.py  cost of the TSPC flip-flop's keepers
# ==============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from tuvex import layers
from tuvex.spice import corners
from tuvex.spice.spicelog import LogError, values
from tuvex.study import flop

ROOT      = Path(__file__).resolve().parents[2]
CELL      = "tuvex__dff_tspc_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
GDS       = ROOT / "build" / "gds" / f"{CELL}.gds"
BUILD     = ROOT / "build" / "keepers"
CORNER    = "tt_025C_3v30"

# keeper gates are drawn longer than the 0.5 um of every other gate
MIN_LENGTH = 0.5
LENGTH_TOLERANCE = 1e-3
KEEPERS = 8

VARIANTS = ("keepers", "bare")


class KeeperError(Exception):
    pass


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

class Device:
    def __init__(self, line, words):
        self.line = line
        self.name = words[0]
        self.drain, self.gate, self.source, self.body = words[1:5]
        self.model = words[5]
        parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "l" not in parameters:
            raise KeeperError(f"{self.name}: no l= on the device line")
        self.length = float(parameters["l"])

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.body)


def read_extracted(path, cell=CELL):
    """Lines of the extracted .subckt with continuations joined, its ports and its devices."""
    path = Path(path)
    if not path.is_file():
        raise KeeperError(f"{path}: missing")

    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] != cell:
                raise KeeperError(f"{path}: .subckt {words[1]}, not {cell}")
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith(("x", "m")):
            if len(words) < 7:
                raise KeeperError(f"{path}: '{line.strip()}' is too short for a device")
            devices.append(Device(line, words))
    if ports is None:
        raise KeeperError(f"{path}: no .subckt {cell}")
    return lines, ports, devices


def keeper_devices(ports, devices):
    """The keepers: every device longer than the minimum, and each device in
    series with one of them through an internal node that no third device
    touches. Exactly KEEPERS must be found."""
    long = [device for device in devices if device.length > MIN_LENGTH + LENGTH_TOLERANCE]
    series = []
    for device in long:
        for net in (device.drain, device.source):
            if net in ports:
                continue
            others = [other for other in devices if other is not device and net in other.nets]
            if len(others) == 1 and net in (others[0].drain, others[0].source) and others[0] not in long:
                series.append(others[0])

    found = long + [device for index, device in enumerate(series) if device not in series[:index]]
    if len(found) != KEEPERS:
        names = " ".join(device.name for device in found) or "none"
        raise KeeperError(f"{len(found)} keeper devices found ({names}), not {KEEPERS}: "
                          f"{len(long)} longer than {MIN_LENGTH:g} um and {len(found) - len(long)} in series")
    return found


def bare_netlist(source, target, cell=CELL):
    """Write the extracted cell without its keepers. Parasitic capacitors on
    the series nodes go with the devices, since those nodes would otherwise
    float at DC. Returns the keepers removed and the devices left."""
    lines, ports, devices = read_extracted(source, cell)
    removed = keeper_devices(ports, devices)
    kept_nets = {net for device in devices if device not in removed for net in device.nets} | set(ports) | {"0"}
    removed_lines = {device.line for device in removed}

    out = [f"* {cell} without its keepers, written by python -m tuvex.study.keepers from {Path(source).resolve()}"]
    for line in lines:
        words = line.split()
        if line in removed_lines:
            continue
        if words and words[0][0].lower() in "cr" and not set(words[1:3]) <= kept_nets:
            continue
        out.append(line)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(out) + "\n")
    return removed, len(devices) - len(removed)


# ------------------------------------------------------------------------------
# Keeper columns in the drawing
# ------------------------------------------------------------------------------

def spans(region):
    """x ranges (left, right) of a region's shapes, in database units."""
    return sorted({(shape.bbox().left, shape.bbox().right) for shape in region.each()})


def merged(ranges):
    out = []
    for left, right in sorted(ranges):
        if out and left <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], right))
        else:
            out.append((left, right))
    return out


def keeper_columns(gds_path, cell=CELL, expected=KEEPERS):
    """Stretches of each diffusion chain taken by keeper gates, in um.

    A gate column is a keeper where its L is the keeper length, or where it
    meets a keeper across an uncontacted node. A stretch runs from the left
    edge of its first keeper gate to the right edge of its last, and takes
    in a contact column between keepers, or one that ends the chain beside
    a keeper, up to the end of the diffusion."""
    if not Path(gds_path).is_file():
        raise KeeperError(f"{gds_path}: missing")
    layout = db.Layout()
    layout.read(str(gds_path))
    if not layout.has_cell(cell):
        raise KeeperError(f"{gds_path}: no cell {cell}")
    top = layout.cell(cell)
    dbu = layout.dbu

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    diff, poly, licon = region(layers.DIFF), region(layers.POLY), region(layers.LICON)
    channels = poly & diff
    gates = spans(channels)
    contacts = spans(licon & diff)
    boundary = region(layers.BOUNDARY).bbox()
    length = round(MIN_LENGTH / dbu)

    stretches, devices = [], 0
    for chain_left, chain_right in merged(spans(diff)):
        items = sorted([("gate", *span) for span in gates if chain_left <= span[0] < chain_right] +
                       [("contact", *span) for span in contacts if chain_left <= span[0] < chain_right],
                       key=lambda item: item[1])
        long = [kind == "gate" and right - left > length for kind, left, right in items]
        keeper = [flag or (items[index][0] == "gate" and any(
                      0 <= other < len(items) and long[other] for other in (index - 1, index + 1)))
                  for index, flag in enumerate(long)]

        # contact columns used by keepers alone
        for index, (kind, left, right) in enumerate(items):
            if kind == "contact":
                beside = [other for other in (index - 1, index + 1) if 0 <= other < len(items)]
                keeper[index] = all(keeper[other] for other in beside)

        run = None
        for index, (kind, left, right) in enumerate(items):
            if keeper[index]:
                if kind == "gate":
                    devices += sum(1 for shape in channels.each()
                                   if (shape.bbox().left, shape.bbox().right) == (left, right))
                end = chain_right if index == len(items) - 1 else right
                start = chain_left if index == 0 else left
                run = (run[0], end) if run else (start, end)
            elif run:
                stretches.append(run)
                run = None
        if run:
            stretches.append(run)

    if devices != expected:
        raise KeeperError(f"{gds_path}: {devices} keeper gates drawn, not {expected}")
    return [(left * dbu, right * dbu) for left, right in stretches], boundary.width() * dbu, boundary.height() * dbu


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def simulate_all(header, netlist, folder, vdd, jobs):
    texts = flop.decks(CELL, Path(header).resolve(), Path(netlist).resolve(), vdd)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(flop.simulate, folder, name, text) for name, text in texts.items()}
        return {name: future.result() for name, future in futures.items()}


def held_states(logs, vdd):
    """Power of each state and, for each state that the cell did not hold at
    the operating point, the nets that ended away from it, each with its
    level there, its level at the end of the write and its written level."""
    powers, lost = {}, {}
    for state in flop.STATES:
        label = flop.state_label(state)
        levels = flop.expected(CELL, state)
        names = ["power", *(f"{kind}_{net}" for kind in ("level", "end") for net in levels)]
        found = values(logs[label], names, f"state {label}")
        powers[state] = found["power"]
        away = {net: (found[f"level_{net}"], found[f"end_{net}"], level * vdd) for net, level in levels.items()
                if abs(found[f"level_{net}"] - level * vdd) > flop.HELD * vdd}
        if away:
            lost[label] = away
    return powers, lost


def figures(logs, powers, vdd):
    """The bench's figures from its own readers, with the state powers given
    rather than checked, so that a cell which loses a state is still
    measured, and the run that each comes from."""
    found = flop.held_figures(logs, powers, vdd)
    worst_data = flop.largest({data: found[f"clk_cap_d{data}_ff"] for data in (0, 1)})
    runs = {
        "clk_to_q_ns":           "toggle",
        "clk_to_q_rise_ns":      "toggle",
        "clk_to_q_fall_ns":      "toggle",
        "clk_cap_ff":            f"static_d{worst_data}",
        "clk_cap_d0_ff":         "static_d0",
        "clk_cap_d1_ff":         "static_d1",
        "clk_energy_fj":         "static_d0 static_d1 d0c0q0 d0c1q0 d1c0q1 d1c1q1",
        "clk_energy_d0_fj":      "static_d0 d0c0q0 d0c1q0",
        "clk_energy_d1_fj":      "static_d1 d1c0q1 d1c1q1",
        "clk_energy_active_fj":  "toggle d1c1q1 d0c0q1 d0c1q0 d1c0q0",
        "leakage_nw":            flop.state_label(flop.largest(powers)),
        **{f"leakage_{flop.state_label(state)}_nw": flop.state_label(state) for state in powers},
    }
    return found, runs


def measure(header, netlist, folder, vdd, jobs, checked):
    """Figures, runs and lost states of one netlist. Where the cell is meant
    to hold every state, the bench's own figures must agree with these."""
    logs = simulate_all(header, netlist, folder, vdd, jobs)
    powers, lost = held_states(logs, vdd)
    found, runs = figures(logs, powers, vdd)
    if checked:
        reference = flop.figures(CELL, logs, vdd)
        if reference != found:
            raise KeeperError(f"{folder}: figures differ from the bench's own")
    return found, runs, lost


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(with_keepers, without_keepers):
    """Rows of (figure, with keepers, without keepers, difference), for
    every figure of the first set, which the second must also hold."""
    missing = [name for name in with_keepers if name not in without_keepers]
    if missing:
        raise KeeperError(f"no figure {', '.join(missing)} without keepers")
    return [(name, value, without_keepers[name], value - without_keepers[name])
            for name, value in with_keepers.items()]


def report(rows, runs, lost, columns, frame, folders):
    width = max(len(row[0]) for row in rows)
    lines = [f"{'figure':<{width}}  {'keepers':>10}  {'bare':>10}  {'difference':>10}  run (keepers | bare)"]
    for name, kept, bare, difference in rows:
        lines.append(f"{name:<{width}}  {kept:>10.4g}  {bare:>10.4g}  {difference:>+10.4g}  "
                     f"{runs['keepers'].get(name, 'netlist')} | {runs['bare'].get(name, 'netlist')}")

    lines += ["", "runs:"]
    lines += [f"  {variant:<8} {folder}" for variant, folder in folders.items()]

    lines += ["", "states not held at the operating point, with each net there, "
              "at the end of the write and as written:"]
    for variant in VARIANTS:
        if not lost[variant]:
            lines.append(f"  {variant:<8} none")
        for label, nets in lost[variant].items():
            text = ", ".join(f"{net} {level:.3f} / {end:.3f} / {written:g} V"
                             for net, (level, end, written) in nets.items())
            lines.append(f"  {variant:<8} {label}: {text}")

    total = sum(right - left for left, right in columns)
    stretches = ", ".join(f"{left:.3f} to {right:.3f} um" for left, right in columns)
    lines += ["", f"frame {frame[0]:.3f} x {frame[1]:.3f} um, the same drawing for both netlists",
              f"keeper columns: {stretches}, {total:.3f} um of the {frame[0]:.3f} um width"]
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tuvex.study.keepers")
    parser.add_argument("--corner", default=CORNER, help=f"a corner of the locked limits (default {CORNER})")
    parser.add_argument("--netlist", default=str(EXTRACTED), help="the extracted cell")
    parser.add_argument("--gds", default=str(GDS), help="the drawn cell")
    parser.add_argument("--dir", default=str(BUILD), help="run folder (default build/keepers)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    folder = Path(args.dir)
    folders = {variant: folder / variant for variant in VARIANTS}
    netlists = {"keepers": Path(args.netlist), "bare": folders["bare"] / f"{CELL}.spice"}
    try:
        removed, left = bare_netlist(netlists["keepers"], netlists["bare"])
        columns, *frame = keeper_columns(args.gds)
        header, vdd = flop.local_header(args.corner, folder)
        found, runs, lost = {}, {}, {}
        for variant in VARIANTS:
            found[variant], runs[variant], lost[variant] = measure(
                header, netlists[variant], folders[variant], vdd, args.jobs, checked=variant == "keepers")
        devices = {"devices": left + len(removed)}, {"devices": left}
        rows = table({**devices[0], **found["keepers"]}, {**devices[1], **found["bare"]})
    except (KeeperError, flop.BenchError, LogError, corners.CornerError) as error:
        print(f"tuvex.study.keepers: {error}", file=sys.stderr)
        return 1

    print(f"corner {args.corner}, {netlists['keepers']}")
    print("removed: " + " ".join(f"{device.name} ({device.drain} {device.gate} {device.source}, "
                                 f"L {device.length:g})" for device in removed))
    print()
    print("\n".join(report(rows, runs, lost, columns, frame, folders)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
