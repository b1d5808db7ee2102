# ==============================================================================
# skew.py  clock buffer rise and fall delay
# ==============================================================================

import argparse
import sys

from tuvex.spice.spicelog import LogError, bench_data, wrdata

DATA      = "clkbuf.txt"
SUPPLY    = "v(vpwr)"
INPUT     = "v(a)"
OUTPUT    = "v(x)"
THRESHOLD = 0.5


class SkewError(LogError):
    pass


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def read(path):
    """Columns of the bench's wrdata file."""
    return wrdata(path, ("time", SUPPLY, INPUT, OUTPUT), SkewError)


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

def crossings(times, values, supplies, edge):
    """Times at which values cross the threshold share of the supply."""
    found = []
    for index in range(1, len(times)):
        before = values[index - 1] - THRESHOLD * supplies[index - 1]
        after = values[index] - THRESHOLD * supplies[index]
        if (edge == "rise" and before < 0 <= after) or (edge == "fall" and before > 0 >= after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def single(columns, name, edge, source):
    found = crossings(columns["time"], columns[name], columns[SUPPLY], edge)
    if len(found) != 1:
        raise SkewError(f"{source}: {name} crosses {THRESHOLD:.0%} of the supply on a {edge} "
                        f"{len(found)} times, not once")
    return found[0]


def delays(columns, source):
    """Rise and fall delay in s, from the input to the output at the threshold."""
    low = min(columns[SUPPLY])
    if not low > 0:
        raise SkewError(f"{source}: {SUPPLY} falls to {low:g} V")

    input_rise = single(columns, INPUT, "rise", source)
    input_fall = single(columns, INPUT, "fall", source)
    output_rise = single(columns, OUTPUT, "rise", source)
    output_fall = single(columns, OUTPUT, "fall", source)
    if not input_rise < input_fall:
        raise SkewError(f"{source}: {INPUT} falls before it rises")

    # each output edge must follow its own input edge
    if not input_rise < output_rise < input_fall:
        raise SkewError(f"{source}: {OUTPUT} rises at {output_rise:g} s, outside the input's "
                        f"high phase from {input_rise:g} to {input_fall:g} s")
    if not input_fall < output_fall:
        raise SkewError(f"{source}: {OUTPUT} falls at {output_fall:g} s, before the input "
                        f"falls at {input_fall:g} s")
    return output_rise - input_rise, output_fall - input_fall


def skew(rise, fall):
    return abs(rise - fall)


def figures(path):
    """Rise delay, fall delay and skew in ps."""
    rise, fall = delays(read(path), path)
    return {"rise_ps": rise * 1e12, "fall_ps": fall * 1e12, "skew_ps": skew(rise, fall) * 1e12}


# ------------------------------------------------------------------------------
# Bench post script
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tuvex.study.skew")
    parser.add_argument("data", nargs="?", help=f"wrdata file of the bench (default: $SIGNOFF_DIR/{DATA})")
    args = parser.parse_args(argv)
    try:
        found = figures(bench_data(args.data, DATA, SkewError))
    except SkewError as error:
        print(f"tuvex.study.skew: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
