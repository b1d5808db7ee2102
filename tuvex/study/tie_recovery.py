# ==============================================================================
# tie_recovery.py  hand figure of the tie cell's wrong-state recovery
# ==============================================================================

import argparse
import math
import sys

from tuvex.spice.spicelog import LogError, read

INPUTS = ["recovery_us", "lo_pa", "hi_pa", "lo_on_pa", "hi_on_pa", "lo_ff", "hi_ff", "cross_ff"]
DRIVE_V = 0.1
AGREEMENT = 1.4


class HandError(Exception):
    pass


# ------------------------------------------------------------------------------
# Hand figure
# ------------------------------------------------------------------------------

def swing(off, on):
    """Gate swing in volts per e-fold of subthreshold current."""
    if not 0 < off < on:
        raise HandError(f"leakage {off} pA against {on} pA with {DRIVE_V} V of drive")
    return DRIVE_V / math.log(on / off)


def recovery_us(figures):
    """Time for the off nfet's leakage to discharge LO until the loop snaps.

    LO falls at the nfet's leakage over the LO capacitance. The coupling to HI
    pulls HI below ground by cross/hi of the fall, which throttles the nfet.
    The loop snaps once the pfet, opened by the fall, has lifted HI by one
    nfet swing.
    """
    for name in INPUTS[1:]:
        if not figures[name] > 0:
            raise HandError(f"{name} = {figures[name]}, not positive")
    nmos = swing(figures["lo_pa"], figures["lo_on_pa"])
    pmos = swing(figures["hi_pa"], figures["hi_on_pa"])
    ratio = (nmos * figures["hi_ff"] * figures["lo_pa"]) / (pmos * figures["lo_ff"] * figures["hi_pa"])
    if ratio <= 1:
        raise HandError(f"the pfet leaks as much as the nfet (ratio {ratio:.3g})")
    drop = pmos * math.log(ratio)
    coupling = figures["cross_ff"] / figures["hi_ff"]
    charge = figures["lo_ff"] * 1e-15 * nmos / coupling
    seconds = charge / (figures["lo_pa"] * 1e-12) * math.expm1(coupling * drop / nmos)
    return seconds * 1e6


def agrees(measured, hand, factor=AGREEMENT):
    return hand / factor <= measured <= hand * factor


# ------------------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------------------

def compare(path):
    figures = read(path, INPUTS)
    return figures["recovery_us"], recovery_us(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the tie bench with the hand figure")
    parser.add_argument("logs", nargs="+", help="ngspice output of benches/tie/startup.sp")
    args = parser.parse_args(argv)
    failed = False
    for log in args.logs:
        try:
            measured, hand = compare(log)
        except (LogError, HandError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        verdict = "agrees" if agrees(measured, hand) else "DIFFERS"
        print(f"{log}: bench {measured:.1f} us, hand {hand:.1f} us, {verdict}")
        failed |= verdict != "agrees"
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
