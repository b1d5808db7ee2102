# ==============================================================================
# hold.py  flip-flops holding their bit with the clock stopped
# ==============================================================================

import argparse
import sys
from pathlib import Path

from tuvex.characterise.cells import FLOPS, ROOT
from tuvex.characterise.deck import GMIN
from tuvex.spice.spicelog import LogError, bench_data, wrdata
from tuvex.study.flop import (LOAD, RAMP, STATES, WRITE_CLOCK, WRITE_DATA, expected, number,
                              state_label)
from tuvex.views import abstract

DECK   = ROOT / "benches" / "hold" / "hold.sp"
DATA   = "hold.txt"
SUPPLY = "v(vref)"

# Every input stops after the data edge, and the bit is then held for 1 ms.
HOLD = 1e-3
END  = WRITE_DATA + RAMP + HOLD

# The step grows to this once the inputs stop. Gear integration is used,
# because trapezoidal steps of this length ring on the held supply current.
MAX_STEP = 10e-6


class HoldError(LogError):
    pass


def short(cell):
    """The flip-flop's name in instance and figure names (tg for tuvex__dff_tg_1)."""
    return cell.removeprefix("tuvex__dff_").removesuffix("_1")


def instance(cell, state):
    return f"{short(cell)}_{state_label(state)}"


def probe(cell, state, net):
    name = instance(cell, state)
    return f"v(q_{name})" if net == "q" else f"v(x{name}.{net})"


def supply_current(cell, state):
    return f"i(vp_{instance(cell, state)})"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(cells=tuple(FLOPS)):
    """The bench deck: every flip-flop in every state of D, CLK and the bit,
    each on a supply of its own."""
    first, second = WRITE_CLOCK
    lines = ["* Flip-flops holding their bit for 1 ms with the clock stopped",
             "* " + "=" * 78,
             "* hold.sp  written by python -m tuvex.study.hold --deck; do not edit",
             "* " + "=" * 78,
             "",
             f".option gmin={number(GMIN)} method=gear",
             "",
             "vref  vref 0 {vdd}",
             "vvgnd vgnd 0 0",
             "vvnb  vnb  0 0",
             "",
             "* clock: the bit is written on the rise, and c0 falls again",
             f"vclk1 clk1 0 pwl(0 0 {number(first)} 0 {number(first + RAMP)} {{vdd}})",
             f"vclk0 clk0 0 pwl(0 0 {number(first)} 0 {number(first + RAMP)} {{vdd}} "
             f"{number(second)} {{vdd}} {number(second + RAMP)} 0)",
             "",
             "* data: the bit, then the level held (d01 is bit 0 then D 1)"]
    for bit in (0, 1):
        for data in (0, 1):
            start, stop = ("{vdd}" if level else "0" for level in (bit, data))
            lines.append(f"vd{bit}{data} d{bit}{data} 0 pwl(0 {start} {number(WRITE_DATA)} {start} "
                         f"{number(WRITE_DATA + RAMP)} {stop})")

    for cell in cells:
        ports = [port for port, _ in abstract.read_ports(ROOT / "netlists" / f"{cell}.cdl", cell)]
        lines += ["", "* " + "-" * 78, f"* {cell}", "* " + "-" * 78]
        for state in STATES:
            data, clock, bit = state
            name = instance(cell, state)
            nets = {"CLK": f"clk{clock}", "D": f"d{bit}{data}", "Q": f"q_{name}", "VGND": "vgnd",
                    "VNB": "vnb", "VPB": f"p_{name}", "VPWR": f"p_{name}"}
            lines += [f"vp_{name} p_{name} 0 {{vdd}}",
                      f"x{name} {' '.join(nets[port] for port in ports)} {cell}",
                      f"c_{name} q_{name} 0 {number(LOAD)}"]

    vectors = [SUPPLY] + [vector for cell in cells for state in STATES
                          for vector in [*(probe(cell, state, net) for net in expected(cell, state)),
                                         supply_current(cell, state)]]
    lines += ["", ".control", "set num_threads=1",
              f"tran {number(RAMP)} {number(END)} 0 {number(MAX_STEP)}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata {DATA} " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def last_row(columns, path):
    """The values at the end of the hold, which must be the deck's stop time."""
    end = columns["time"][-1]
    if abs(end - END) > 1e-3 * HOLD:
        raise HoldError(f"{path}: the transient ends at {end:g} s, not at {END:g} s")
    return {name: values[-1] for name, values in columns.items()}


def figures(path, cells=tuple(FLOPS)):
    """For each flip-flop, the furthest that Q or a storage net ends from its
    rail (% of the supply) and the largest supply power at the end (nW), and
    both for every state."""
    needed = [SUPPLY] + [vector for cell in cells for state in STATES
                         for vector in [*(probe(cell, state, net) for net in expected(cell, state)),
                                        supply_current(cell, state)]]
    end = last_row(wrdata(path, ["time", *needed], HoldError), path)
    vdd = end[SUPPLY]
    if not vdd > 0:
        raise HoldError(f"{path}: the supply reads {vdd:g} V")

    found = {}
    for cell in cells:
        levels, powers = {}, {}
        for state in STATES:
            drift = {net: abs(end[probe(cell, state, net)] - level * vdd) / vdd
                     for net, level in expected(cell, state).items()}
            levels[state] = max(drift.values())

            # ngspice reads a source's current into its plus node, so a drawn current is negative
            powers[state] = -end[supply_current(cell, state)] * vdd
        name = short(cell)
        found[f"{name}_level_pct"] = max(levels.values()) * 100
        found[f"{name}_power_nw"] = max(powers.values()) * 1e9
        for state in STATES:
            found[f"{name}_{state_label(state)}_level_pct"] = levels[state] * 100
            found[f"{name}_{state_label(state)}_power_nw"] = powers[state] * 1e9
    return found


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tuvex.study.hold")
    parser.add_argument("data", nargs="?", help=f"wrdata file of the bench (default: $SIGNOFF_DIR/{DATA})")
    parser.add_argument("--deck", metavar="PATH", help="write the bench deck to PATH and stop")
    args = parser.parse_args(argv)
    if args.deck:
        Path(args.deck).parent.mkdir(parents=True, exist_ok=True)
        Path(args.deck).write_text(deck())
        return 0

    try:
        found = figures(bench_data(args.data, DATA, HoldError))
    except (HoldError, abstract.AbstractError) as error:
        print(f"tuvex.study.hold: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
