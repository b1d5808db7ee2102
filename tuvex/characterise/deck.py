# ==============================================================================
# deck.py  ngspice deck of one cell at one corner
# ==============================================================================

import re
from dataclasses import dataclass, field

from tuvex.characterise.cells import LOADS_FF, SLEWS_NS, SUPPLIES, state_name

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

# A 2 ps step keeps the 1 fF output slews within 0.2 % of a 0.1 ps run on the
# inverter, while a 5 ps step is 1.3 % off. The reference run repeats the
# first point at a tenth of the step and must agree within 1 %.
STEP        = 2e-12
REFERENCE   = 10
STEP_LIMIT  = 0.01

START_TIME  = 0.2e-9
SETTLE_TIME = 4e-9
SETTLE_PER_FARAD = 0.1e-9 / 1e-15
SETTLED     = 0.01

# Leakage states are written by a transient of this length, then held as an
# operating point seeded from its last values.
LEAKAGE_TIME = 100e-9
LEAKAGE_STEP = 0.1e-9
WRITE_TIME   = 1e-9
WRITE_HOLD   = 4e-9

# The default gmin of 1e-12 S puts 3.3 pA across every junction, as much as an
# off nfet leaks. signoff's arcs check also reads leakage at 1e-15 S.
GMIN = 1e-15

# Steady steps from an edge can land a rounding error short of a stop on
# whole picoseconds, and ngspice then fails with a time step too small. Every
# transient stops half a picosecond later.
OFF_GRID = 0.5e-12

THRESHOLD = 0.5
SLEW_LOW  = 0.2
SLEW_HIGH = 0.8

EDGES = ("rise", "fall")


class DeckError(Exception):
    pass


def number(value):
    return f"{value:.10g}"


def picoseconds(value):
    """A time in whole picoseconds, so that edges fall where windows assume."""
    return round(value / 1e-12) * 1e-12


def ramp(slew):
    """The 0 to 100 % time of a straight ramp with a 20 to 80 % slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def settle(slew, load):
    return picoseconds(2 * ramp(slew) + SETTLE_TIME + SETTLE_PER_FARAD * load)


def other(edge):
    return "fall" if edge == "rise" else "rise"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Wave:
    """An input's levels (0 or 1) before its first edge and after each edge,
    and one ramp for every edge or a tuple with the ramp of each."""
    levels: tuple
    times:  tuple = ()
    ramp:   float = 0.0

    @classmethod
    def static(cls, level):
        return cls((level,))

    def ramps(self):
        if not isinstance(self.ramp, tuple):
            return (self.ramp,) * len(self.times)
        if len(self.ramp) != len(self.times):
            raise DeckError(f"wave {self}: {len(self.ramp)} ramps for {len(self.times)} edges")
        return self.ramp


@dataclass
class Run:
    """One transient and the figures measured in it."""
    label:    str
    text:     str
    waves:    dict
    load:     float
    stop:     float
    step:     float = STEP
    bit:      int = 0
    measures: dict = field(default_factory=dict)
    windows:  dict = field(default_factory=dict)

    def describe(self):
        # no commas, which ngspice's echo drops
        return self.text + (" with the reference step" if self.step != STEP else "")

    def names(self):
        stem = re.sub(r"\W", "_", self.label.lower())
        return {key: f"{stem}_{'_'.join(key)}" for key in self.measures}


def delay(trig, trig_edge, targ, targ_edge, after):
    return ("delay", trig, trig_edge, targ, targ_edge, after)


def slew(pin, edge, after):
    return ("slew", pin, edge, after)


def integral(vector, start, end):
    return ("integral", vector, start, end)


def find(pin, at):
    return ("find", pin, at)


def node(cell, net):
    """A net of the cell as the deck names it: ports at the top level."""
    if net in [port for port, _ in cell.ports]:
        return f"v({net.lower()})"
    return f"v(xdut.{net.lower()})"


# ------------------------------------------------------------------------------
# Combinational arcs
# ------------------------------------------------------------------------------

def arc_run(arc, slew_value, load, step, label):
    """The input rises, settles, falls and settles again."""
    half = settle(slew_value, load)
    rise = START_TIME
    waves = {arc.related: Wave((0, 1, 0), (rise, rise + half), ramp(slew_value))}
    run = Run(label, f"arc {arc.name} at input slew {slew_value * 1e9:g} ns and load {load * 1e15:g} fF",
              waves, load, 2 * START_TIME + 2 * half, step)
    for edge, start in (("rise", rise), ("fall", rise + half)):
        out = arc.output_edge(edge)
        end = start + half
        run.windows[edge] = (start, end)
        run.measures.update({
            ("delay", edge):  delay(arc.related, edge, arc.pin, out, start),
            ("slew", edge):   slew(arc.pin, out, start),
            ("energy", edge): integral("isupply", start, end),
            ("charge", edge): integral(f"i_{arc.related.lower()}", start, end),
            ("end", edge):    find(arc.pin, end),
        })
    return run


# ------------------------------------------------------------------------------
# Flip-flop arcs and power
# ------------------------------------------------------------------------------

def clock_run(cell, arc, slew_value, load, step, label):
    """Two clock pulses: the first takes D high and Q rises, the second takes it low."""
    flop = cell.flop
    half = settle(slew_value, load)
    first, second = START_TIME, START_TIME + 2 * half
    data = ramp(SLEWS_NS[0] * 1e-9)
    waves = {flop.clock: Wave((0, 1, 0, 1, 0), (first, first + half, second, second + half), ramp(slew_value)),
             flop.data: Wave((1, 0), (picoseconds(first + 1.5 * half - data / 2),), data)}
    run = Run(label, f"arc {arc.name} at clock slew {slew_value * 1e9:g} ns and load {load * 1e15:g} fF",
              waves, load, 2 * START_TIME + 3 * half, step, bit=0)
    for edge, start in (("rise", first), ("fall", second)):
        end = start + half
        run.windows[edge] = (start, end)
        run.measures.update({
            ("delay", edge):  delay(flop.clock, "rise", arc.pin, edge, start),
            ("slew", edge):   slew(arc.pin, edge, start),
            ("energy", edge): integral("isupply", start, end),
            ("end", edge):    find(arc.pin, end),
        })
    return run


def pin_run(cell, pin, slew_value, level, label):
    """One pulse on an input while the other input and the stored bit stay put.

    The clock pulses with D at the stored bit, so Q does not move, and D
    pulses with the clock at level and Q low.
    """
    flop = cell.flop
    load = LOADS_FF[0] * 1e-15
    half = settle(slew_value, load)
    start = START_TIME
    quiet = flop.data if pin == flop.clock else flop.clock
    bit = level if pin == flop.clock else 0
    waves = {pin: Wave((0, 1, 0), (start, start + half), ramp(slew_value)), quiet: Wave.static(level)}
    run = Run(label, f"pin {pin} at slew {slew_value * 1e9:g} ns with {quiet} at {level}",
              waves, load, 2 * START_TIME + 2 * half, STEP, bit=bit)
    for edge, begin in (("rise", start), ("fall", start + half)):
        end = begin + half
        run.windows[edge] = (begin, end)
        run.measures.update({
            ("energy", edge): integral("isupply", begin, end),
            ("charge", edge): integral(f"i_{pin.lower()}", begin, end),
        })
        for out in cell.stored:
            run.measures[f"end_{out.lower()}", edge] = find(out, end)
    return run


# ------------------------------------------------------------------------------
# Table runs
# ------------------------------------------------------------------------------

def table_run(cell, arc, slew_value, load, step, label):
    if arc.kind == "rising_edge":
        return clock_run(cell, arc, slew_value, load, step, label)
    return arc_run(arc, slew_value, load, step, label)


def points(cell):
    """Every table run of every arc and input, then the reference run."""
    runs = []
    for arc in cell.arcs:
        for i, slew_ns in enumerate(SLEWS_NS):
            for j, load_ff in enumerate(LOADS_FF):
                runs.append(table_run(cell, arc, slew_ns * 1e-9, load_ff * 1e-15, STEP, f"{arc.name}_{i}{j}"))
    if cell.flop:
        for pin in (cell.flop.clock, cell.flop.data):
            for level in (0, 1):
                for i, slew_ns in enumerate(SLEWS_NS):
                    runs.append(pin_run(cell, pin, slew_ns * 1e-9, level, f"{pin}_{level}_{i}"))

    # the first point again at a tenth of the step
    if cell.arcs:
        arc = cell.arcs[0]
        runs.append(table_run(cell, arc, SLEWS_NS[0] * 1e-9, LOADS_FF[0] * 1e-15, STEP / REFERENCE,
                              f"{arc.name}_ref"))
    return runs


# ------------------------------------------------------------------------------
# Netlist part
# ------------------------------------------------------------------------------

def wave_params(pin, count):
    name = pin.lower()
    return ([f"{name}_v{index}" for index in range(count + 1)],
            [f"{name}_t{index}" for index in range(1, count + 1)],
            f"{name}_ramp")


def source(pin, count):
    """A PWL source whose levels, edge times and ramp are parameters."""
    levels, times, rise = wave_params(pin, count)
    points = [f"0 {{{levels[0]}*vdd}}"]
    for index, time in enumerate(times):
        points.append(f"{{{time}}} {{{levels[index]}*vdd}}")
        points.append(f"{{{time}+{rise}}} {{{levels[index + 1]}*vdd}}")
    return f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})"


def wave_values(wave, count, stop):
    """Levels, edge times and the ramp of each edge of a wave, with edges
    that do nothing after the stop."""
    if len(wave.levels) != len(wave.times) + 1 or len(wave.times) > count:
        raise DeckError(f"wave {wave} does not fit a source of {count} edges")
    levels = list(wave.levels) + [wave.levels[-1]] * (count - len(wave.times))
    times = list(wave.times)
    rises = [rise or 1e-12 for rise in wave.ramps()]
    spare = rises[-1] if rises else 1e-12
    while len(times) < count:
        times.append(max(times[-1] if times else 0.0, stop) + spare + 1e-9)
        rises.append(spare)
    for earlier, later, rise in zip(times, times[1:], rises):
        if later <= earlier + rise:
            raise DeckError(f"wave {wave}: edges at {earlier:g} and {later:g} s overlap")
    return levels, times, rises


def start_seeds(cell, bit=0, waves=None):
    """Seeds that start a transient in the cell's start state, or a flip-flop
    with bit stored and its storage nets at the levels that the first levels
    of the clock and D put on them.

    Nets are seeded by .nodeset, not forced by .ic, because ngspice also holds
    .ic nodes in a later operating point, where they would override the
    leakage state that a transient wrote.
    """
    levels = {net.lower(): level for net, level in cell.start.items()}
    if cell.flop:
        flop = cell.flop
        clock, data = (waves[pin].levels[0] for pin in (flop.clock, flop.data))
        levels.update({pin.lower(): bit for pin in cell.stored})
        levels.update({net.lower(): level for net, level in flop.levels(data, clock, bit, floating=True).items()})
    return [(index, levels[net.lower()]) for index, net in enumerate(cell.nets) if net.lower() in levels]


def netlist(cell, corner, models, extracted):
    lines = [f"* {cell.name} at {corner.name}, characterisation"]
    lines += list(models)
    lines += [".option seed=1",
              f".option gmin={number(GMIN)}",
              ".option noinit",
              f".temp {number(corner.temp)}",
              f".param vdd={number(corner.vdd)}",
              f".include {extracted}",
              "",
              f".param load={number(LOADS_FF[0] * 1e-15)}"]

    # supplies
    for port in cell.supplies:
        level = "{vdd}" if SUPPLIES[port] == "vdd" else "0"
        lines.append(f"v{port.lower()} {port.lower()} 0 {level}")

    # inputs
    for pin in cell.inputs:
        count = cell.edges(pin)
        levels, times, rise = wave_params(pin, count)
        defaults = [f"{name}=0" for name in levels]
        defaults += [f"{name}={number(START_TIME + 2e-9 * index)}" for index, name in enumerate(times)]
        lines.append(".param " + " ".join(defaults + [f"{rise}=1e-12"]))
        lines.append(source(pin, count))

    # cell and loads
    lines.append(f"xdut {' '.join(port.lower() for port, _ in cell.ports)} {cell.name}")
    for pin in loads(cell):
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 {{load}}")

    # written state and operating point seeds
    if cell.nets:
        lines.append(".param " + " ".join(f"seed{index}=0" for index in range(len(cell.nets))))
        lines.append(".nodeset " + " ".join(f"{node(cell, net)}={{seed{index}}}"
                                             for index, net in enumerate(cell.nets)))
    return lines


def supply_current(cell):
    """Current drawn from the supplies at vdd, as an ngspice expression."""
    sources = [f"i(v{port.lower()})" for port in cell.supplies if SUPPLIES[port] == "vdd"]
    if not sources:
        raise DeckError(f"{cell.name}: no supply at vdd")
    return "-(" + " + ".join(sources) + ")"


# ------------------------------------------------------------------------------
# Control part
# ------------------------------------------------------------------------------

def wave_lines(cell, waves, stop):
    lines = []
    for pin in cell.inputs:
        count = cell.edges(pin)
        if pin not in waves:
            raise DeckError(f"{cell.name}: the run gives no wave for {pin}")
        levels, times, rises = wave_values(waves[pin], count, stop)
        if len(set(rises)) > 1:
            raise DeckError(f"{cell.name}: the source of {pin} takes one ramp for every edge, not {rises}")
        rise = rises[0] if rises else 1e-12
        level_names, time_names, rise_name = wave_params(pin, count)
        lines += [f"alterparam {name}={value}" for name, value in zip(level_names, levels)]
        lines += [f"alterparam {name}={number(value)}" for name, value in zip(time_names, times)]
        lines.append(f"alterparam {rise_name}={number(rise)}")
    return lines


def numparam(value):
    """A value as ngspice's numparam writes an evaluated expression back into
    the netlist."""
    return f"{value:.15e}"


def alter_lines(cell, waves, stop, vdd):
    """The PWL points of every input set by alter, which needs no reset.

    Each point is the number that numparam would write for the source's
    expression after wave_lines and a reset, so that both ways give the
    source the same doubles and the same transient.
    """
    lines = []
    scale = float(number(vdd))
    for pin in cell.inputs:
        if pin not in waves:
            raise DeckError(f"{cell.name}: the run gives no wave for {pin}")
        levels, times, rises = wave_values(waves[pin], cell.edges(pin), stop)
        points = ["0", numparam(levels[0] * scale)]
        for index, (time, rise) in enumerate(zip(times, rises)):
            time, rise = float(number(time)), float(number(rise))
            points += [numparam(time), numparam(levels[index] * scale),
                       numparam(time + rise), numparam(levels[index + 1] * scale)]
        lines.append(f"alter @v{pin.lower()}[pwl] = [ {' '.join(points)} ]")
    return lines


def measure_line(name, spec, vdd):
    kind, *args = spec
    middle = number(THRESHOLD * vdd)
    if kind == "delay":
        trig, trig_edge, targ, targ_edge, after = args
        return (f"meas tran {name} trig v({trig.lower()}) val={middle} td={number(after)} {trig_edge}=1 "
                f"targ v({targ.lower()}) val={middle} td={number(after)} {targ_edge}=1")
    if kind == "slew":
        pin, edge, after = args
        low, high = (SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW)
        return (f"meas tran {name} trig v({pin.lower()}) val={number(low * vdd)} td={number(after)} {edge}=1 "
                f"targ v({pin.lower()}) val={number(high * vdd)} td={number(after)} {edge}=1")
    if kind == "integral":
        vector, start, end = args
        return f"meas tran {name} integ {vector} from={number(start)} to={number(end)}"
    if kind == "find":
        pin, at = args
        return f"meas tran {name} find v({pin.lower()}) at={number(at)}"
    raise DeckError(f"measurement {name}: unknown kind {kind}")


def loads(cell):
    return sorted({arc.pin for arc in cell.arcs})


def run_lines(cell, corner, run, reset=True):
    """The lines of one transient. Without a reset the inputs and the load are
    set by alter, and the seeds stay those of the run before."""
    lines = [f"echo step {run.describe()}"]
    if reset:
        lines += wave_lines(cell, run.waves, run.stop)
        lines.append(f"alterparam load={number(run.load)}")
        lines += [f"alterparam seed{index}={number(level * corner.vdd)}"
                  for index, level in start_seeds(cell, run.bit, run.waves)]
        lines.append("reset")
    else:
        lines += alter_lines(cell, run.waves, run.stop, corner.vdd)
        lines += [f"alter @cload_{pin.lower()}[capacitance] = {numparam(float(number(run.load)))}"
                  for pin in loads(cell)]
    lines += [f"tran {number(run.step)} {number(run.stop + OFF_GRID)} 0 {number(run.step)}",
              f"let isupply = {supply_current(cell)}"]
    lines += [f"let i_{pin.lower()} = -i(v{pin.lower()})" for pin in cell.inputs]
    names = run.names()
    lines += [measure_line(names[key], spec, corner.vdd) for key, spec in run.measures.items()]
    return lines


# ------------------------------------------------------------------------------
# Leakage states
# ------------------------------------------------------------------------------

def state_waves(cell, state):
    """Inputs that write a state: for a flip-flop the clock takes the stored
    bit first, then the clock and D move to their levels."""
    if not cell.flop:
        return {pin: Wave.static(state[pin]) for pin in cell.inputs}, 0
    flop = cell.flop
    bit, clock, data = state[cell.stored[0]], state[flop.clock], state[flop.data]
    edge = ramp(SLEWS_NS[0] * 1e-9)
    if clock:
        clock_wave = Wave((0, 1), (WRITE_TIME,), edge)
        after = WRITE_TIME + WRITE_HOLD
    else:
        clock_wave = Wave((0, 1, 0), (WRITE_TIME, WRITE_TIME + WRITE_HOLD), edge)
        after = WRITE_TIME + 2 * WRITE_HOLD
    data_wave = Wave((bit, data), (after,), edge)
    return {flop.clock: clock_wave, flop.data: data_wave}, bit


def expected_levels(cell, state):
    """Each output and storage net with the level (0 or 1) that a state puts on it."""
    levels = {pin: cell.value(pin, state) for pin in cell.outputs}
    if cell.flop:
        flop = cell.flop
        levels.update(flop.levels(state[flop.data], state[flop.clock], state[cell.stored[0]]))
    return levels


def state_names(cell, index):
    return {"power": f"state{index}_power",
            **{net: f"state{index}_{net.lower()}" for net in expected_levels(cell, cell.states()[index])}}


def state_lines(cell, corner, index, state):
    """Write one state by a transient, then hold it as a seeded operating point."""
    measured = state_names(cell, index)
    waves, bit = state_waves(cell, state)
    lines = [f"echo step leakage {state_name(state) or 'state'}"]
    lines += wave_lines(cell, waves, LEAKAGE_TIME)
    lines += [f"alterparam seed{index}={number(level * corner.vdd)}"
              for index, level in start_seeds(cell, bit, waves)]
    lines += ["reset", f"tran {number(LEAKAGE_STEP)} {number(LEAKAGE_TIME)}"]

    for seed, net in enumerate(cell.nets):
        lines += [f"meas tran state{index}_seed{seed} find {node(cell, net)} at={number(LEAKAGE_TIME)}",
                  f"alterparam seed{seed}=$&state{index}_seed{seed}"]

    # the operating point takes each source at time zero, so the inputs start at their last levels
    lines += wave_lines(cell, {pin: Wave.static(state[pin]) for pin in cell.inputs}, LEAKAGE_TIME)
    lines += ["reset", "op",
              f"let {measured['power']} = {number(corner.vdd)} * ({supply_current(cell)})",
              f"print {measured['power']}"]
    for net in expected_levels(cell, state):
        lines += [f"let {measured[net]} = {node(cell, net)}", f"print {measured[net]}"]
    return lines


# ------------------------------------------------------------------------------
# Whole deck
# ------------------------------------------------------------------------------

def check_models(cell, models):
    for line in models:
        words = line.split()
        if words and words[0].lower() == ".lib":
            raise DeckError(f"{cell.name}: model line '{line}' is a .lib; write out the corner's includes")


def deck(cell, corner, models, extracted):
    """The deck text; models are the written-out include lines of the corner."""
    check_models(cell, models)
    lines = netlist(cell, corner, models, extracted)
    lines += ["", ".control", "set num_threads=1"]

    # a reset rebuilds the circuit, so it is sent only where the seeds change
    held = None
    for run in points(cell):
        seeds = start_seeds(cell, run.bit, run.waves)
        lines += run_lines(cell, corner, run, reset=seeds != held)
        held = seeds
    for index, state in enumerate(cell.states()):
        lines += state_lines(cell, corner, index, state)
    lines += ["echo step done", ".endc", ".end"]
    check(lines, len(cell.nets))
    return "\n".join(lines) + "\n"


def check(lines, seeds):
    """Refuse a .lib, a bare .op, and an operating point whose seeds no transient wrote."""
    written = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib":
            raise DeckError(f"deck line '{line}': .lib on a model library")
        if keyword == ".op":
            raise DeckError("deck has a bare .op")
        if keyword == "tran":
            written = 0
        elif keyword == "alterparam" and words[1].startswith("seed") and written is not None:
            written += 1
        elif keyword == "op":
            if written != seeds:
                raise DeckError(f"deck has an operating point seeded with {written or 0} of "
                                f"{seeds} nets from a transient")
            written = None
