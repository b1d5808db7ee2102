# ==============================================================================
# search.py  setup, hold and pulse width by bisection
# ==============================================================================

import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from tuvex.characterise.cells import LOADS_FF
from tuvex.characterise.deck import (OFF_GRID, START_TIME, STEP, Run, Wave, alter_lines, check_models, delay,
                                     find, measure_line, netlist, number, picoseconds, ramp, start_seeds)
from tuvex.spice.spicelog import NUMBER

# ------------------------------------------------------------------------------
# Search settings
# ------------------------------------------------------------------------------

SLEWS_NS   = (0.05, 0.4, 1.5)
LOAD       = LOADS_FF[2] * 1e-15
PUSH_OUT   = 0.10
RESOLUTION = 5e-12
CORRECT    = 0.1

# First guesses and first steps. A start taken from three found entries is
# close enough for the short step. No step grows past LONGEST.
GUESS       = {"setup_rising": 0.2e-9, "hold_rising": 0.0, "min_pulse_width": 0.4e-9}
FIRST_WIDTH = 0.32e-9
WARM_WIDTH  = 40e-12
SHORT_WIDTH = 5e-12
LONGEST     = 1.28e-9

# A reference trial has its data edge this far from the clock edge, or a pulse
# this wide. Q must settle within the window after the clock edge.
FAR    = 3e-9
WINDOW = 3e-9
MARGIN = 1e-9

# Every trial starts with the clocked history of its reference. A first clock
# pulse stores the other bit, and its fall ends HISTORY_GAP before the
# reference's D edge to the bit starts. Dynamic nodes then hold the charge of
# a clocked cell, which an operating point with D already at the bit does
# not give them.
HISTORY_FLAT = 0.5e-9
HISTORY_GAP  = 0.1e-9

# A paused transient lands a point on the pause, so its last step before
# the pause differs from an unpaused run's. The pause lies two steps past
# Q's push-out limit, so that a crossing within the limit is read from the
# same points as in an unpaused run.
PAUSE_MARGIN = 2 * STEP

KINDS = {"setup_rising": ("rise", "fall"), "hold_rising": ("rise", "fall"), "min_pulse_width": ("rise", "fall")}


class SearchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def bisect(works, start, width, resolution=RESOLUTION, longest=LONGEST, ceiling=None):
    """The least value at which works() holds, within resolution, and the trials.

    works() must fail below some value and hold above it. The search tries
    start, walks away from it by width, doubling the step up to longest,
    until the result turns, and then halves the bracket. With a ceiling, a
    start at or below it that works ends the search and is returned, for a
    caller that needs the value only where it lies above the ceiling.
    """
    trials = []

    def trial(value):
        value = picoseconds(value)
        result = works(value)
        trials.append((value, result))
        return result

    # walk until the result turns
    start, step = picoseconds(start), width
    first = trial(start)
    if first and ceiling is not None and start <= ceiling:
        return start, trials
    direction = -1 if first else 1
    near, far = start, picoseconds(start + direction * step)
    while trial(far) == first:
        if step >= longest * (1 - 1e-6):
            what = "everything works" if first else "nothing works"
            way = "down" if first else "up"
            raise SearchError(f"{what} from {number(start)} s {way} to {number(far)} s")
        near, step = far, 2 * step
        far = picoseconds(near + direction * step)
    low, high = (far, near) if first else (near, far)

    while high - low > resolution * (1 + 1e-6):
        middle = picoseconds((low + high) / 2)
        if trial(middle):
            high = middle
        else:
            low = middle
    return high, trials


def pushed_out(found, reference):
    """A clock to Q delay past the allowed push-out, or none at all."""
    return found is None or found > (1 + PUSH_OUT) * reference


# ------------------------------------------------------------------------------
# Trials
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Trial:
    """One constraint trial: Q must go from the other level to bit."""
    kind:  str
    edge:  str
    data:  float
    clock: float
    value: float
    bit:   int

    def describe(self):
        what = {"setup_rising": f"setup of D {self.edge}", "hold_rising": f"hold of D {self.edge}",
                "min_pulse_width": f"clock {'high' if self.edge == 'rise' else 'low'} pulse"}[self.kind]
        return (f"{what} at D slew {self.data * 1e9:g} ns and clock slew {self.clock * 1e9:g} ns "
                f"for Q at {self.bit}: {self.value * 1e9:.4g} ns")


def captured(kind, edge):
    """The bit that the clock edge must store."""
    if kind == "setup_rising":
        return 1 if edge == "rise" else 0
    return 0 if edge == "rise" else 1


def trial_run(cell, trial):
    """The run of one trial, with the clock edge that stores placed late enough
    for every earlier edge to start after the start time.

    Up to the storing edge a trial is its reference trial: the first clock
    pulse, then D to the bit FAR ahead at the reference's D slew. A setup
    trial moves that D edge to the setup under trial at its own slew, and a
    hold trial adds the edge that takes D away again.
    """
    flop = cell.flop
    data_ramp, clock_ramp = ramp(trial.data), ramp(trial.clock)
    far_ramp = ramp(SLEWS_NS[0] * 1e-9)
    bit, value = trial.bit, trial.value

    # edges as offsets from the 50 % point of the storing clock edge, each at the start of its ramp
    storing = -clock_ramp / 2
    far = -FAR - far_ramp / 2
    if trial.kind == "setup_rising":
        data = ((1 - bit, bit), (-value - data_ramp / 2,), (data_ramp,))
    elif trial.kind == "hold_rising":
        data = ((1 - bit, bit, 1 - bit), (far, value - data_ramp / 2), (far_ramp, data_ramp))
    else:
        data = ((1 - bit, bit), (far,), (far_ramp,))
    rise, fall = history(clock_ramp, min(far, data[1][0], storing))
    if trial.kind == "min_pulse_width" and trial.edge == "rise":
        clock = ((0, 1, 0, 1, 0), (rise, fall, storing, value - clock_ramp / 2))
    elif trial.kind == "min_pulse_width":
        low = -value - clock_ramp / 2
        clock = ((0, 1, 0, 1), (min(rise, low - HISTORY_FLAT - clock_ramp), low, storing))
    else:
        clock = ((0, 1, 0, 1), (rise, fall, storing))

    earliest = min([*clock[1], *data[1]])
    edge = picoseconds(START_TIME - earliest)
    latest = max(clock_ramp / 2 + WINDOW, *(offset + width + MARGIN for offset, width in zip(data[1], data[2])),
                 *(offset + clock_ramp + MARGIN for offset in clock[1]))
    stop = picoseconds(edge + latest)

    # edges on whole picoseconds, D's kept clear of the clock's corners
    clock_times = tuple(picoseconds(edge + offset) for offset in clock[1])
    data_times = tuple(apart(clock_times, clock_ramp, picoseconds(edge + offset), width, trial.kind)
                       for offset, width in zip(data[1], data[2]))
    waves = {flop.clock: Wave(clock[0], clock_times, clock_ramp), flop.data: Wave(data[0], data_times, data[2])}
    out = cell.stored[0]
    after = picoseconds(edge - clock_ramp / 2) - 1e-12
    run = Run("trial", trial.describe(), waves, LOAD, stop, bit=1 - bit)
    run.measures = {("delay", "q"): delay(flop.clock, "rise", out, "rise" if bit else "fall", after),
                    ("end", "q"): find(out, stop - 10e-12)}
    return run


def history(clock_ramp, before):
    """Start offsets of the rise and fall of the first clock pulse, whose fall
    ends HISTORY_GAP before the offset before."""
    fall = before - HISTORY_GAP - clock_ramp
    return fall - HISTORY_FLAT - clock_ramp, fall


def apart(clock, clock_ramp, offset, data_ramp, kind):
    """A data edge moved a picosecond at a time until its corners lie clear of
    the clock's.

    ngspice stops with a time step too small where two corners of the inputs
    lie a rounding error apart. The edge moves the way that makes the trial
    harder, so that a found setup or hold is never too small.
    """
    corners = [time for start in clock for time in (start, start + clock_ramp)]
    step = 1e-12 if kind == "setup_rising" else -1e-12
    for _ in range(4):
        if all(abs(time - corner) >= 0.5e-12 for time in (offset, offset + data_ramp) for corner in corners):
            return offset
        offset += step
    raise SearchError(f"a data edge at {number(offset)} s stays within a picosecond of a clock edge")


def full_swing(trial):
    """A clock pulse narrower than its ramp never reaches the rail, and counts as failing."""
    return trial.kind != "min_pulse_width" or trial.value >= ramp(trial.clock) + 1e-12


# ------------------------------------------------------------------------------
# ngspice session
# ------------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, fed one trial at a time."""

    def __init__(self, folder, deck_text):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck_text)
        self.log = open(self.folder / "session.log", "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send(["source deck.sp", "set num_threads=1"])

    def send(self, lines):
        """Send lines and return what ngspice printed until a marker line."""
        self.count += 1
        marker = f"@@ {self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SearchError(f"{self.folder}: ngspice has stopped") from None
        printed = []
        for line in self.process.stdout:
            line = line.rstrip("\n")
            self.log.write(line + "\n")
            if line == marker:
                return "\n".join(printed)
            printed.append(line)
        raise SearchError(f"{self.folder}: ngspice stopped before '{marker}', see session.log")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


FAILED = re.compile(r"^\s*meas tran (\S+) .* failed!$", re.M)
PAUSED = re.compile(r"^\s*tran simulation interrupted\s*$", re.M)
ERROR  = re.compile(r"^(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


def trial_figures(text, names, where):
    """Delay (None where Q never crossed) and end level of a trial's output."""
    failed = set(FAILED.findall(text))
    for line in text.splitlines():
        if ERROR.search(line) and not line.startswith("Error: measure"):
            raise SearchError(f"{where}: ngspice: {line.strip()}")
    figures = {}
    for key, name in names.items():
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, flags=re.M)
        if name in failed and not hits:
            figures[key] = None
            continue
        if len(hits) != 1 or not re.fullmatch(NUMBER, hits[0]):
            raise SearchError(f"{where}: no single value of {name}")
        figures[key] = float(hits[0])
    if ("end", "q") in names and figures["end", "q"] is None:
        raise SearchError(f"{where}: no end level of Q")
    return figures


# ------------------------------------------------------------------------------
# One kind of constraint for one cell at one corner
# ------------------------------------------------------------------------------

def order():
    """Table points so that each follows a neighbour: rows by D slew, snaking."""
    points = []
    for i in range(len(SLEWS_NS)):
        columns = range(len(SLEWS_NS)) if i % 2 == 0 else reversed(range(len(SLEWS_NS)))
        points += [(i, j) for j in columns]
    return points


def reference_trial(clock, bit):
    """The trial whose CLK to Q delay every trial at this clock slew and bit is held to."""
    return Trial("setup_rising", "rise" if bit else "fall", SLEWS_NS[0] * 1e-9, clock, FAR, bit)


class Searcher:
    """The trials of one session.

    The inputs of each trial are set by alter. A reset, which rebuilds the
    circuit and takes about 0.1 s, is sent only where the seeds or the load
    change.
    """

    def __init__(self, cell, corner, session, references=None):
        self.cell, self.corner, self.session = cell, corner, session
        self.references = dict(references or {})
        self.held = None
        self.trials = 0

    def setup_lines(self, run):
        held = (run.load, tuple(start_seeds(self.cell, run.bit, run.waves)))
        lines = []
        if held != self.held:
            lines.append(f"alterparam load={number(run.load)}")
            lines += [f"alterparam seed{index}={number(level * self.corner.vdd)}" for index, level in held[1]]
            lines.append("reset")
            self.held = held
        return lines + alter_lines(self.cell, run.waves, run.stop, self.corner.vdd)

    def measure(self, trial, reference=None):
        """Q's delay and whether Q ends at the bit.

        Given a reference, the transient pauses just past the push-out limit.
        If Q has not crossed within the limit, the trial fails whatever
        follows, so it ends there as (delay or None, False). Otherwise it
        resumes to its end for Q's level there.
        """
        vdd = self.corner.vdd
        run = trial_run(self.cell, trial)
        names = run.names()
        where = f"{self.cell.name} at {self.corner.name}, {trial.describe()}"
        delay_line = measure_line(names["delay", "q"], run.measures["delay", "q"], vdd)
        end_line = measure_line(names["end", "q"], run.measures["end", "q"], vdd)
        lines = [f"echo step {run.describe()}"] + self.setup_lines(run)
        tran = f"tran {number(run.step)} {number(run.stop + OFF_GRID)} 0 {number(run.step)}"
        self.trials += 1

        pause = None
        if reference is not None:
            edge = run.measures["delay", "q"][5] + 1e-12 + ramp(trial.clock) / 2
            pause = edge + (1 + PUSH_OUT) * reference + PAUSE_MARGIN
            if pause >= run.stop:
                pause = None
        if pause is None:
            text = self.session.send(lines + [tran, delay_line, end_line, "destroy all"])
            figures = trial_figures(text, names, where)
            return figures["delay", "q"], self.correct(figures, trial), where

        # ngspice warns that the stop lies before the end of the last run, and still stops there
        text = self.session.send(lines + [f"stop when time > {number(pause)}", tran, delay_line])
        if not PAUSED.search(text):
            raise SearchError(f"{where}: the transient did not pause at {number(pause)} s")
        found = trial_figures(text, {("delay", "q"): names["delay", "q"]}, where)["delay", "q"]
        if pushed_out(found, reference):
            self.session.send(["delete all", "destroy all"])
            return found, False, where
        text = self.session.send(["delete all", "resume", end_line, "destroy all"])
        figures = trial_figures(text, {("end", "q"): names["end", "q"]}, where)
        return found, self.correct(figures, trial), where

    def correct(self, figures, trial):
        return abs(figures["end", "q"] - trial.bit * self.corner.vdd) <= CORRECT * self.corner.vdd

    def find_reference(self, clock, bit):
        found, correct, where = self.measure(reference_trial(clock, bit))
        if found is None or not correct:
            raise SearchError(f"{where}: the flip-flop does not store its bit with the data edge "
                              f"{FAR * 1e9:g} ns ahead of the clock")
        self.references[clock, bit] = found
        return found

    def reference(self, trial):
        try:
            return self.references[trial.clock, trial.bit]
        except KeyError:
            raise SearchError(f"{self.cell.name} at {self.corner.name}: no reference trial at clock slew "
                              f"{trial.clock * 1e9:g} ns for Q at {trial.bit}") from None

    def works(self, kind, edge, data, clock, bit):
        def works(value):
            trial = Trial(kind, edge, data, clock, value, bit)
            if not full_swing(trial):
                return False
            reference = self.reference(trial)
            found, correct, _ = self.measure(trial, reference)
            return correct and not pushed_out(found, reference)
        return works

    def search(self, kind, edge, data, clock, bit, start, width, ceiling=None):
        try:
            value, _ = bisect(self.works(kind, edge, data, clock, bit), start, width, ceiling=ceiling)
        except SearchError as error:
            trial = Trial(kind, edge, data, clock, start, bit)
            raise SearchError(f"{self.cell.name} at {self.corner.name}, {trial.describe()}: "
                              f"the search does not bracket: {error}") from None
        return value


def warm_start(table, i, j):
    """The start and first step of entry (i, j), from the entries already found.

    With the row's previous entry and the two entries above known, the start
    is the previous entry moved by as much as the row above moves between the
    same two columns. Otherwise it is the entry above or the previous entry.
    """
    before = j - 1 if i % 2 == 0 else j + 1
    previous = table[i][before] if 0 <= before < len(table[i]) else None
    above = table[i - 1] if i > 0 else [None] * len(table[i])
    if previous is not None and above[j] is not None and above[before] is not None:
        return previous + above[j] - above[before], SHORT_WIDTH
    if above[j] is not None:
        return above[j], WARM_WIDTH
    if previous is not None:
        return previous, WARM_WIDTH
    raise SearchError(f"no entry next to row {i}, column {j} has been found")


def window_start(setup, table, i, j):
    """The start and first step of hold entry (i, j), from the setup table of
    the same D edge.

    Setup plus hold, the window in which D must hold still, changes little
    with the D slew. The start is the window of the entry above, or in the
    first row that of the previous entry, less the entry's own setup. A start
    that misses costs trials, not accuracy.
    """
    before = j - 1 if i % 2 == 0 else j + 1
    near = (i - 1, j) if i > 0 else (i, before)
    if not 0 <= near[1] < len(table[i]) or table[near[0]][near[1]] is None:
        raise SearchError(f"no hold entry next to row {i}, column {j} has been found")
    if any(value is None for row in setup for value in row) or len(setup) != len(table):
        raise SearchError("the setup table is not complete")
    return table[near[0]][near[1]] + setup[near[0]][near[1]] - setup[i][j], SHORT_WIDTH


def ceiling(found, floors):
    """The ceiling of the second bit's pulse search, or None.

    The row takes the wider bit, so the second bit's width counts only above
    the first's. Its search may end at the first's width where the next clock
    starts at its own floor in any case (or there is none), which leaves every
    later start as it was.
    """
    if not found:
        return None
    if floors and found[0] > floors[0]:
        return None
    return found[0]


def constraint(cell, corner, kind, edge, searcher, setup=None):
    """A 3 by 3 table of D slew by clock slew, or a row by clock slew for a pulse.

    A hold table given the setup table of its D edge starts its entries from
    that table.
    """
    slews = [slew * 1e-9 for slew in SLEWS_NS]
    start, width = GUESS[kind], FIRST_WIDTH
    if kind == "min_pulse_width":
        floors = [ramp(clock) + 1e-12 for clock in slews]
        row = []
        for index, clock in enumerate(slews):
            found = []

            # a pulse narrower than its ramp fails untried, so no search starts below it
            floor = floors[index]
            for bit in (1, 0):
                found.append(searcher.search(kind, edge, slews[0], clock, bit, max(start, floor), width,
                                             ceiling(found, floors[index + 1:])))
                start, width = found[-1], WARM_WIDTH
            row.append(max(found))
        return row

    table = [[None] * len(slews) for _ in slews]
    for i, j in order():
        if (i, j) != (0, 0):
            start, width = window_start(setup, table, i, j) if setup else warm_start(table, i, j)
        table[i][j] = searcher.search(kind, edge, slews[i], slews[j], captured(kind, edge), start, width)
    return table


def session(cell, corner, models, folder, extracted):
    check_models(cell, models)
    text = "\n".join(netlist(cell, corner, models, extracted) + [".end"]) + "\n"
    return Session(folder, text)


def references(cell, corner, models, folder, extracted):
    """The reference delays of every clock slew and bit in one session, as
    ({(clock, bit): delay}, trials, seconds). Every search of the cell and
    corner shares them."""
    begin = time.monotonic()
    process = session(cell, corner, models, folder, extracted)
    try:
        searcher = Searcher(cell, corner, process)
        for clock in [slew * 1e-9 for slew in SLEWS_NS]:
            for bit in (1, 0):
                searcher.find_reference(clock, bit)
    finally:
        process.close()
    return searcher.references, searcher.trials, time.monotonic() - begin


def run(cell, corner, kind, edge, models, folder, extracted, delays, setup=None):
    """One session for one kind and edge, as (table, trials, seconds)."""
    begin = time.monotonic()
    process = session(cell, corner, models, folder, extracted)
    try:
        searcher = Searcher(cell, corner, process, delays)
        table = constraint(cell, corner, kind, edge, searcher, setup)
    finally:
        process.close()
    return table, searcher.trials, time.monotonic() - begin
