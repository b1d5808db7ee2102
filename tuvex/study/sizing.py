# ==============================================================================
# sizing.py  figures of the flip-flop sizing decks
# ==============================================================================

import argparse
import sys
from pathlib import Path

from tuvex.spice.spicelog import LogError, read


class SizingError(LogError):
    pass


# ------------------------------------------------------------------------------
# Leakage states
# ------------------------------------------------------------------------------

def worst_state(powers):
    """The state of largest static power, from names pw_STATE."""
    if not powers:
        raise SizingError("no leakage state")
    name = max(powers, key=lambda key: powers[key])
    return name.removeprefix("pw_"), powers[name]


STATES = [f"d{d}c{c}q{q}" for d in (0, 1) for c in (0, 1) for q in (0, 1)]
SUPPLY = {"tt": 3.3, "ss": 3.0}


def check_states(outputs, vdd, source):
    """Q of every leakage state must hold the bit that its name says."""
    for state in STATES:
        q = outputs[f"q_{state}"]
        if abs(q - int(state[-1]) * vdd) > 0.1 * vdd:
            raise SizingError(f"{source}: state {state} holds Q = {q:.3f} V")


# ------------------------------------------------------------------------------
# Figures of one run folder
# ------------------------------------------------------------------------------

def figures(folder):
    folder = Path(folder)

    def log(deck, names):
        return read(folder / f"{deck}.out", names)

    rows = []
    for corner in ("tt", "ss"):
        delay = log(f"ckq_{corner}", ["tq_rise", "tq_fall"])
        rows.append((f"clk_to_q_ns {corner}", max(delay.values()) * 1e9,
                     f"rise {delay['tq_rise'] * 1e9:.3f}, fall {delay['tq_fall'] * 1e9:.3f}"))
        energy = log(f"energy_{corner}", ["e_d0", "e_d1"])
        rows.append((f"clk_energy_fj {corner}", (energy["e_d0"] + energy["e_d1"]) / 2,
                     f"D low {energy['e_d0']:.1f}, D high {energy['e_d1']:.1f}"))
        leakage = log(f"leak_{corner}", [f"{kind}_{state}" for kind in ("pw", "q")
                                         for state in STATES])
        check_states(leakage, SUPPLY[corner], folder / f"leak_{corner}.out")
        state, power = worst_state({k: v for k, v in leakage.items() if k.startswith("pw_")})
        rows.append((f"leakage_nw {corner}", power * 1e9, f"state {state}"))
    pins = {dv: log(f"pin_d{dv}", ["c_pin"])["c_pin"] for dv in (0, 1)}
    rows.append(("clk_cap_ff tt", max(pins.values()), f"D low {pins[0]:.3f}, D high {pins[1]:.3f}"))

    # second methods
    schematic = log("ckq_schematic_tt", ["tq_rise_schematic", "tq_fall_schematic"])
    rows.append(("clk_to_q_ns tt, CDL netlist", max(schematic.values()) * 1e9,
                 f"rise {schematic['tq_rise_schematic'] * 1e9:.3f}, "
                 f"fall {schematic['tq_fall_schematic'] * 1e9:.3f}"))
    admittance = log("pin_ac", ["c_low", "c_high"])
    rows.append(("clk_cap_ff tt, AC admittance", (admittance["c_low"] + admittance["c_high"]) / 2,
                 f"CLK low {admittance['c_low']:.3f}, CLK high {admittance['c_high']:.3f}"))
    operating = log("leak_op_ss", ["p_op"])
    rows.append(("leakage_nw ss d0c1q1, operating point", operating["p_op"] * 1e9, ""))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tuvex.study.sizing")
    parser.add_argument("folder", help="run folder of benches/sizing/run.sh")
    args = parser.parse_args(argv)
    try:
        rows = figures(args.folder)
    except LogError as error:
        print(f"tuvex.study.sizing: {error}", file=sys.stderr)
        return 1
    for name, value, note in rows:
        print(f"{name:42s} {value:10.3f}   {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
