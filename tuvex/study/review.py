# ==============================================================================
# review.py  schematic-level cases of the design review
# ==============================================================================

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tuvex.spice import corners
from tuvex.spice.spicelog import LogError, values
from tuvex.study.sizing import STATES, SizingError, check_states

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "review"
BUILD = ROOT / "build" / "review"
JOBS = 8

CONDITIONS = {"tt": (25, 3.3), "ss": (100, 3.0)}
BENCH_FILES = {
    "ckq": "clocked.spice", "pin": "clocked.spice",
    "hold": "held.spice", "leakage": "held.spice", "op": "held.spice",
    "ioff": None, "inv_dc": None,
}


class ReviewError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    deck: str
    bench: str
    corner: str
    variant: str = ""
    params: dict = field(default_factory=dict)
    seed: str = ""

    @property
    def name(self):
        parts = [self.deck, self.bench, self.variant, self.corner]
        return "_".join(part for part in parts if part)

    def text(self, corner_file, nodeset=()):
        """case.spice of this case."""
        temp, vdd = CONDITIONS[self.corner]
        lines = [f"* case.spice  {self.name}, written by python -m tuvex.study.review",
                 f".include {corner_file}"]
        if BENCH_FILES[self.bench]:
            lines.append(f".include {DECKS / BENCH_FILES[self.bench]}")
        lines += [f".temp {temp}", f".param vdd={vdd}", f".param bench={{{self.bench}}}"]
        lines += [f".param {key}={value}" for key, value in self.params.items()]
        lines += [f".nodeset v({node})={value:.6e}" for node, value in nodeset]
        return "\n".join(lines) + "\n"


SIZED = {"wps1": "0.84", "wpo": "0.84", "wpc2": "0.84"}
HOLD_HIGH = {"bit": "1", "clk_end": "1", "d_end": "0", "d_early": "1"}
HOLD_LOW = {"bit": "0", "clk_end": "0", "d_end": "1"}
GMIN12 = {"gmin": "1e-12"}


def hold(deck, corner, variant, state, tstop):
    """A state held until tstop, its output saved after the first thousandth."""
    tsave = {"20n": "20p", "2m": "2u", "20m": "20u"}[tstop]
    return Case(deck, "hold", corner, variant, {**state, "tstop": tstop, "tsave": tsave})


CASES = {case.name: case for case in [
    # TSPC without and with keepers, DR13
    hold("tspc11", "ss", "high", HOLD_HIGH, "2m"),
    hold("tspc11", "tt", "high", HOLD_HIGH, "20m"),
    hold("tspc11", "ss", "low", HOLD_LOW, "2m"),
    hold("tspc11", "ss", "write", HOLD_HIGH, "20n"),
    Case("tspc11", "op", "ss", "seeded", {"clk_end": "1", "d_end": "0"},
         seed="tspc11_hold_write_ss"),
    hold("tspc13k", "ss", "high", HOLD_HIGH, "2m"),
    hold("tspc13k", "ss", "low", HOLD_LOW, "2m"),
    Case("tspc11", "ckq", "tt"),
    Case("tspc13k", "ckq", "tt"),

    # CLK pin of the TSPC and its buffered variants, DR4 and DR14
    Case("tspc11", "pin", "tt", "d0", {"dbit": "0"}),
    Case("tspc11", "pin", "tt", "d1", {"dbit": "1"}),
    Case("tspcn13", "pin", "tt", "d0", {"dbit": "0"}),
    Case("tspc15", "ckq", "tt"),
    Case("tspcn13", "ckq", "tt"),

    # transmission-gate flip-flop, DR5, DR9 and the third case of section 3
    Case("tgff24", "leakage", "ss"),
    Case("tgff24", "leakage", "ss", "sized", SIZED),
    Case("tgff24", "leakage", "ss", "gmin12", GMIN12),
    Case("tgff24", "op", "ss", "bare", {"clk_end": "0", "d_end": "1"}),
    Case("tgff24", "ckq", "tt"),
    Case("tgff24", "ckq", "ss"),
    Case("tgff24", "ckq", "tt", "sized", SIZED),
    Case("tgff24", "ckq", "ss", "sized", SIZED),
    Case("tgff24", "pin", "tt", "d0", {"dbit": "0"}),
    Case("tgff24", "pin", "tt", "d1", {"dbit": "1"}),
    Case("tgff24", "pin", "tt", "sized_d0", {**SIZED, "dbit": "0"}),
    Case("tgff24", "pin", "tt", "sized_d1", {**SIZED, "dbit": "1"}),
    Case("transistors", "ioff", "ss"),
    Case("transistors", "ioff", "ss", "gmin12", GMIN12),
]}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def seed_nodes(text, source):
    """Storage node and Q voltages at the end of a hold case, as .nodeset pairs."""
    names = re.findall(r"^v_(\w+)\s*=", text, flags=re.M)
    if not names:
        raise LogError(f"{source}: no storage node voltages")
    found = values(text, [f"v_{name}" for name in names] + ["q_end"], source)
    pairs = [(f"xff.{name}", found[f"v_{name}"]) for name in names]
    return pairs + [("q", found["q_end"])]


def run_case(case, folder, ngspice, nodeset=()):
    """Run one case in its own folder; the ngspice log, or an error."""
    run = folder / case.name
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    (run / "case.spice").write_text(case.text(folder / f"corner_{case.corner}.spice", nodeset))
    log = run / "ngspice.out"
    with log.open("w") as out:
        status = subprocess.run([ngspice, "-b", str(DECKS / f"{case.deck}.sp")], cwd=run,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")

    # A measure that does not trigger prints an error and leaves its figure
    # missing, which report() then names; a held bit is such a measure.
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*error\b", line, re.I)
              and not re.match(r"\s*error: measure", line, re.I)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise ReviewError(f"case {case.name}: ngspice failed ({detail}), see {log}")
    return text


def run_all(cases, folder, ngspice="ngspice", jobs=JOBS):
    """Run every case, at most jobs at once; the logs by case name."""
    if shutil.which(ngspice) is None:
        raise ReviewError(f"{ngspice}: not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in sorted({case.corner for case in cases}):
        try:
            corners.write(corner, folder / f"corner_{corner}.spice")
        except corners.CornerError as error:
            raise ReviewError(f"corner {corner}: {error}") from None

    logs, failures = {}, []

    def batch(group, seeded):
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {}
            for case in group:
                nodeset = ()
                if seeded:
                    if case.seed not in logs:
                        failures.append(f"case {case.name}: seed case {case.seed} did not run")
                        continue
                    try:
                        nodeset = seed_nodes(logs[case.seed], case.seed)
                    except LogError as error:
                        failures.append(f"case {case.name}: {error}")
                        continue
                futures[case.name] = pool.submit(run_case, case, folder, ngspice, nodeset)
            for name, future in futures.items():
                try:
                    logs[name] = future.result()
                except ReviewError as error:
                    failures.append(str(error))

    batch([case for case in cases if not case.seed], seeded=False)
    batch([case for case in cases if case.seed], seeded=True)
    if failures:
        raise ReviewError("\n".join(failures))
    return logs


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

SCALE = {"V": 1, "ms": 1e3, "us": 1e6, "ns": 1e9, "uW": 1e6, "nW": 1e9, "pA": 1e12,
         "fF": 1e15, "fJ": 1e15}


@dataclass(frozen=True)
class Figure:
    row: str
    case: str
    what: str
    quoted: str
    unit: str
    measure: object

    def value(self, read):
        """The figure of the run: a name that the case prints, or a function."""
        if callable(self.measure):
            raw = self.measure(read, self.case)
        else:
            raw = read(self.case, self.measure)
        return raw * SCALE[self.unit]

    def limits(self):
        """The quoted value and how far a figure may lie from it.

        A held bit may lie within 10 % of the supply, any other figure within
        the rounding of the quoted digits.
        """
        number = float(self.quoted.split()[-1])
        if self.quoted.startswith("held"):
            return number, 0.1 * CONDITIONS[CASES[self.case].corner][1]
        return number, 0.5 * 10 ** -self.decimals()

    def decimals(self):
        return len(self.quoted.split()[-1].partition(".")[2])


class Reader:
    """Values of the case logs, by case and name."""

    def __init__(self, logs):
        self.logs = logs

    def __call__(self, case, name):
        if case not in self.logs:
            raise ReviewError(f"case {case}: no log")
        try:
            return values(self.logs[case], [name], case)[name]
        except LogError as error:
            raise ReviewError(f"case {error}") from None

    def leakage(self, case):
        """Static power of the eight states, after the state check."""
        outputs = {f"{kind}_{state}": self(case, f"{kind}_{state}")
                   for kind in ("pw", "q") for state in STATES}
        try:
            check_states(outputs, CONDITIONS[CASES[case].corner][1], f"case {case}")
        except SizingError as error:
            raise ReviewError(str(error)) from None
        return {state: outputs[f"pw_{state}"] for state in STATES}

    def ckq(self, case):
        """The slower of CLK to Q rising and falling."""
        return max(self(case, "tq_rise"), self(case, "tq_fall"))


# derived figures
def largest(read, case):
    return max(read.leakage(case).values())


def smallest(read, case):
    return min(read.leakage(case).values())


def state(name):
    return lambda read, case: read.leakage(case)[name]


def early_change(read, case):
    """The largest change of a state's power from 200 ns to 20 us."""
    return max(abs(read(case, f"early_{state}") - power)
               for state, power in read.leakage(case).items())


def largest_of_four(read, case):
    """The largest of the four states whose stored bit equals D."""
    return max(read.leakage(case)[name] for name in ("d0c0q0", "d0c1q0", "d1c0q1", "d1c1q1"))


def ckq(read, case):
    return read.ckq(case)


def keeper_cost(read, case):
    return read.ckq(case) - read.ckq("tspc11_ckq_tt")


def with_wiring(read, case):
    return read(case, "c_full") + 0.3e-15


def pin_either_d(read, case):
    return max(read(case, "c_full"), read(case.replace("_d0_", "_d1_"), "c_full"))


def gmin_share(read, case):
    return read(case, "ioff_nhv") - read("transistors_ioff_ss", "ioff_nhv")


FIGURES = [Figure(*row) for row in [
    ("DR4",  "tspc11_pin_d1_tt",           "clock energy with the CLK charge",  "about 23", "fJ", "e_cycle"),
    ("DR4",  "tspc11_pin_d1_tt",           "clock energy from every source",    "0.50",     "fJ", "e_sources"),
    ("DR5",  "tgff24_leakage_ss",          "leakage, largest of eight states",  "0.72",     "nW", largest),
    ("DR5",  "tgff24_leakage_ss",          "leakage, largest of four, Q = D",   "0.48",     "nW", largest_of_four),
    ("DR9",  "tgff24_op_bare_ss",          "bare op, D high, CLK low, power",   "101",      "uW", "p_op"),
    ("DR9",  "tgff24_leakage_ss",          "largest change, 200 ns to 20 us",   "0.000",    "nW", early_change),
    ("DR13", "tspc11_hold_high_ss",        "Q lost after, CLK stopped high",    "205",      "us", "t_lost"),
    ("DR13", "tspc11_hold_high_tt",        "Q lost after, CLK stopped high",    "2.84",     "ms", "t_lost"),
    ("DR13", "tspc11_hold_low_ss",         "Q lost after, CLK stopped low",     "198",      "us", "t_lost"),
    ("DR13", "tspc11_hold_write_ss",       "Q written at 20 ns",                "held 3.0", "V",  "q_end"),
    ("DR13", "tspc11_op_seeded_ss",        "Q of the seeded op",                "0.0",      "V",  "q_op"),
    ("DR13", "tspc11_op_seeded_ss",        "supply current of the seeded op",   "36",       "pA", "i_op"),
    ("DR13", "tspc11_op_seeded_ss",        "power of the seeded op",            "0.11",     "nW", "p_op"),
    ("DR13", "tspc13k_hold_high_ss",       "Q after 2 ms, CLK stopped high",    "held 3.0", "V",  "q_end"),
    ("DR13", "tspc13k_hold_low_ss",        "Q after 2 ms, CLK stopped low",     "held 0.0", "V",  "q_end"),
    ("DR13", "tspc13k_ckq_tt",             "CLK to Q cost of the keepers",      "0.16",     "ns", keeper_cost),
    ("DR14", "tspc11_pin_d0_tt",           "CLK pin capacitance, D low",        "2.30",     "fF", "c_full"),
    ("DR14", "tspc11_pin_d1_tt",           "CLK pin capacitance, D high",       "2.14",     "fF", "c_full"),
    ("DR14", "tspc11_pin_d0_tt",           "with 0.3 fF of wiring, D low",      "2.60",     "fF", with_wiring),
    ("DR14", "tspc11_pin_d1_tt",           "with 0.3 fF of wiring, D high",     "2.44",     "fF", with_wiring),
    ("DR14", "tspc11_pin_d0_tt",           "over the 0.1 ns ramp only, D low",  "2.20",     "fF", "c_edge"),
    ("DR14", "tspcn13_pin_d0_tt",          "CLK pin capacitance, D low",        "1.45",     "fF", "c_full"),
    ("DR14", "tspc15_ckq_tt",              "CLK to Q",                          "0.653",    "ns", ckq),
    ("DR14", "tspcn13_ckq_tt",             "CLK to Q",                          "0.722",    "ns", ckq),
    ("S3",   "tgff24_leakage_ss",          "leakage, smallest of eight states", "0.484",    "nW", smallest),
    ("S3",   "tgff24_leakage_ss",          "leakage, largest of eight states",  "0.723",    "nW", largest),
    ("S3",   "tgff24_leakage_ss",          "leakage, D = 0, CLK = 0, Q = 1",    "0.723",    "nW", state("d0c0q1")),
    ("S3",   "tgff24_leakage_ss",          "leakage, D = 1, CLK = 0, Q = 0",    "0.484",    "nW", state("d1c0q0")),
    ("S3",   "transistors_ioff_ss",        "off current of a wrapped nfet",     "39",       "pA", "ioff_nhv"),
    ("S3",   "transistors_ioff_gmin12_ss", "off current that gmin 1e-12 adds",  "about 3",  "pA", gmin_share),
    ("S3",   "tgff24_leakage_gmin12_ss",   "leakage, largest of eight states",  "0.87",     "nW", largest),
    ("S3",   "tgff24_ckq_tt",              "CLK to Q",                          "0.696",    "ns", ckq),
    ("S3",   "tgff24_ckq_ss",              "CLK to Q",                          "1.021",    "ns", ckq),
    ("S3",   "tgff24_ckq_sized_tt",        "CLK to Q",                          "0.607",    "ns", ckq),
    ("S3",   "tgff24_ckq_sized_ss",        "CLK to Q",                          "0.898",    "ns", ckq),
    ("S3",   "tgff24_leakage_sized_ss",    "leakage, largest of eight states",  "0.724",    "nW", largest),
    ("S3",   "tgff24_pin_d0_tt",           "CLK pin, larger of D low and high", "1.45",     "fF", pin_either_d),
    ("S3",   "tgff24_pin_sized_d0_tt",     "CLK pin, larger of D low and high", "1.45",     "fF", pin_either_d),
]]


def compare(figure, value):
    """The printed line of a figure, and whether it reproduces the quoted one."""
    target, tolerance = figure.limits()
    same = abs(value - target) <= tolerance * (1 + 1e-9)
    shown = f"{value:.{figure.decimals()}f}"
    quoted = f"{figure.quoted} {figure.unit}"
    line = (f"{figure.row:<5} {figure.case:<27} {figure.what:<44} {shown:>8} {figure.unit:<2}"
            f"   quoted {quoted}")
    return line + ("" if same else "   DIFFERS"), same


def report(logs, figures=FIGURES):
    """Lines of every figure and the count; an error for a figure that is missing."""
    read = Reader(logs)
    lines, errors, same = [], [], 0
    for figure in figures:
        try:
            line, reproduced = compare(figure, figure.value(read))
        except ReviewError as error:
            errors.append(f"{figure.row}: {error}")
            continue
        lines.append(line)
        same += reproduced
    if errors:
        raise ReviewError("\n".join(errors))
    lines.append(f"review: {len(figures)} figures, {same} reproduced, "
                 f"{len(figures) - same} differ")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tuvex.study.review")
    parser.add_argument("--out", default=str(BUILD), help="run folder (default build/review)")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1),
                        metavar=f"1..{JOBS}", help="ngspice processes at once")
    args = parser.parse_args(argv)
    try:
        logs = run_all(list(CASES.values()), args.out, jobs=args.jobs)
        lines = report(logs)
    except ReviewError as error:
        print(f"tuvex.study.review: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
