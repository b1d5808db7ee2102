# ==============================================================================
# test_search.py  setup, hold and pulse width searches
# ==============================================================================

import re
from pathlib import Path

import pytest

from tuvex.characterise import cells, deck, search
from tuvex.characterise.cells import Cell
from tuvex.characterise.search import SearchError, Trial

CASES = Path(__file__).parent / "cases" / "characterise"

SUPPLY_PORTS = [("VGND", "I"), ("VNB", "I"), ("VPB", "I"), ("VPWR", "I")]
NETS = ["Q", "m1", "clkb", "db", "m2", "mf", "s2", "s1", "sf", "clki"]


def near(value):
    """pytest.approx without its absolute margin of 1e-12, which would pass any
    femtofarad or picosecond figure."""
    return pytest.approx(value, rel=1e-6, abs=0)


def flop():
    ports = [("CLK", "I"), ("D", "I"), ("Q", "O"), *SUPPLY_PORTS]
    return Cell("tuvex__dff_tg_1", ports, {"Q": "IQ"}, 52.7472, NETS, {}, cells.FLOPS["tuvex__dff_tg_1"])


def boundary(edge):
    """A cell that works from edge on, and the values it was tried at."""
    tried = []

    def works(value):
        tried.append(value)
        return value >= edge
    return works, tried


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edge", [0.1234e-9, -0.2e-9, 0.0, 0.52e-9, 0.45e-9])
def test_bisection_brackets_and_ends_within_the_resolution(edge):
    works, tried = boundary(edge)
    value, trials = search.bisect(works, 0.2e-9, 0.32e-9)
    assert edge <= value < edge + search.RESOLUTION + 1e-12
    assert len(trials) == len(tried) <= 14


def test_warm_start_near_the_edge_takes_few_trials():
    works, tried = boundary(0.2031e-9)
    value, _ = search.bisect(works, 0.2e-9, search.WARM_WIDTH)
    assert 0.2031e-9 <= value < 0.2031e-9 + search.RESOLUTION
    assert len(tried) <= 6


def test_warm_start_far_from_the_edge_widens_the_bracket():
    works, _ = boundary(0.5e-9)
    value, trials = search.bisect(works, 0.2e-9, search.WARM_WIDTH)
    assert 0.5e-9 <= value < 0.5e-9 + search.RESOLUTION
    assert [result for _, result in trials[:3]] == [False, False, False]


@pytest.mark.parametrize("works, message", [
    (lambda value: False, "nothing works"),
    (lambda value: True, "everything works"),
    (lambda value: value >= 10e-9, "nothing works"),
    (lambda value: value >= -10e-9, "everything works"),
])
def test_bisection_that_never_brackets_fails(works, message):
    with pytest.raises(SearchError, match=message):
        search.bisect(works, 0.0, 40e-12)


def test_last_expansion_still_brackets():
    # 40 ps doubled five times reaches 0.04 + 0.08 + ... + 1.28 = 2.52 ns above the start
    works, _ = boundary(2.5e-9)
    value, _ = search.bisect(works, 0.0, 40e-12)
    assert 2.5e-9 <= value < 2.5e-9 + search.RESOLUTION
    works, _ = boundary(2.6e-9)
    with pytest.raises(SearchError):
        search.bisect(works, 0.0, 40e-12)


# the reference delay is 600 ps, so the limit is 660 ps
@pytest.mark.parametrize("found, pushed", [(659.9e-12, False), (660.1e-12, True), (None, True), (300e-12, False)])
def test_push_out_limit(found, pushed):
    assert search.pushed_out(found, 600e-12) == pushed


# ------------------------------------------------------------------------------
# Trials
# ------------------------------------------------------------------------------

def crossing(wave, index=0):
    """The 50 % point of an edge."""
    return wave.times[index] + wave.ramps()[index] / 2


def ends(wave, index):
    """The end of an edge's ramp."""
    return wave.times[index] + wave.ramps()[index]


def first_pulse(run):
    """The rise and fall of the first clock pulse, from the storing edge's 50 % point."""
    clock = run.waves["CLK"]
    storing = crossing(clock, 2)
    return clock.times[0] - storing, clock.times[1] - storing


@pytest.mark.parametrize("value", [0.3e-9, -0.15e-9])
def test_setup_trial_moves_d_value_ahead_of_the_clock(value):
    run = search.trial_run(flop(), Trial("setup_rising", "rise", 0.4e-9, 0.05e-9, value, 1))
    clock, data = run.waves["CLK"], run.waves["D"]
    assert data.levels == (0, 1) and clock.levels == (0, 1, 0, 1)
    assert crossing(clock, 2) - crossing(data) == pytest.approx(value, abs=1.1e-12)
    assert min(clock.times[0], data.times[0]) >= deck.START_TIME - 1e-15
    assert run.bit == 0


@pytest.mark.parametrize("data, value", [(0.05e-9, 0.2e-9), (0.05e-9, -0.1e-9), (1.5e-9, -0.7e-9)])
def test_hold_trial_moves_d_to_the_bit_as_its_reference_and_away_value_after_the_clock(data, value):
    run = search.trial_run(flop(), Trial("hold_rising", "rise", data, 0.4e-9, value, 0))
    clock, moved = run.waves["CLK"], run.waves["D"]
    assert moved.levels == (1, 0, 1) and clock.levels == (0, 1, 0, 1)
    assert moved.ramps() == (near(deck.ramp(0.05e-9)), near(deck.ramp(data)))
    assert crossing(clock, 2) - crossing(moved, 0) == pytest.approx(search.FAR, abs=1.1e-12)
    assert crossing(moved, 1) - crossing(clock, 2) == pytest.approx(value, abs=1.1e-12)
    assert run.stop >= moved.times[1] + deck.ramp(data) + search.MARGIN - 1e-12
    assert run.bit == 1


def test_low_pulse_ends_with_the_storing_edge():
    run = search.trial_run(flop(), Trial("min_pulse_width", "fall", 0.05e-9, 0.05e-9, 0.5e-9, 1))
    clock = run.waves["CLK"]
    assert clock.levels == (0, 1, 0, 1)
    assert crossing(clock, 2) - crossing(clock, 1) == pytest.approx(0.5e-9, abs=1e-12)
    delay = run.measures["delay", "q"]
    assert clock.times[1] < delay[5] < clock.times[2]
    assert run.bit == 0 and run.waves["D"].levels == (0, 1)


def test_high_pulse_follows_the_first_pulse():
    run = search.trial_run(flop(), Trial("min_pulse_width", "rise", 0.05e-9, 0.4e-9, 0.7e-9, 0))
    clock = run.waves["CLK"]
    assert clock.levels == (0, 1, 0, 1, 0)
    assert crossing(clock, 3) - crossing(clock, 2) == pytest.approx(0.7e-9, abs=1e-12)
    assert run.bit == 1 and run.waves["D"].levels == (1, 0)


@pytest.mark.parametrize("data", [0.05e-9, 1.5e-9])
@pytest.mark.parametrize("clock", [0.05e-9, 0.4e-9, 1.5e-9])
@pytest.mark.parametrize("kind, edge, value", [("setup_rising", "rise", 0.3e-9), ("hold_rising", "rise", -0.1e-9),
                                               ("hold_rising", "fall", 0.4e-9), ("min_pulse_width", "rise", 2.6e-9)])
def test_every_trial_has_the_first_pulse_of_its_reference(data, clock, kind, edge, value):
    bit = search.captured(kind, edge) if kind != "min_pulse_width" else 1
    reference = search.trial_run(flop(), search.reference_trial(clock, bit))
    run = search.trial_run(flop(), Trial(kind, edge, data, clock, value, bit))
    assert first_pulse(run) == (near(first_pulse(reference)[0]), near(first_pulse(reference)[1]))
    assert run.bit == reference.bit == 1 - bit
    assert run.waves["D"].levels[:2] == reference.waves["D"].levels == (1 - bit, bit)


@pytest.mark.parametrize("data", [0.05e-9, 1.5e-9])
def test_first_pulse_ends_before_the_reference_moves_d(data):
    for kind, edge, bit in (("setup_rising", "fall", 0), ("hold_rising", "rise", 0)):
        run = search.trial_run(flop(), Trial(kind, edge, data, 1.5e-9, 0.2e-9, bit))
        clock, moved = run.waves["CLK"], run.waves["D"]
        far = crossing(clock, 2) - search.FAR - deck.ramp(0.05e-9) / 2
        assert ends(clock, 1) == pytest.approx(far - search.HISTORY_GAP, abs=1.1e-12)
        assert clock.times[1] - ends(clock, 0) == pytest.approx(search.HISTORY_FLAT, abs=1.1e-12)
        assert moved.times[0] >= ends(clock, 1) + search.HISTORY_GAP - 1.1e-12


@pytest.mark.parametrize("value", [3.5e-9, -1.0e-9])
def test_first_pulse_ends_before_an_early_or_a_late_setup_edge(value):
    run = search.trial_run(flop(), Trial("setup_rising", "rise", 0.4e-9, 0.4e-9, value, 1))
    clock, data = run.waves["CLK"], run.waves["D"]
    assert ends(clock, 1) <= min(data.times[0], clock.times[2]) - search.HISTORY_GAP + 1.1e-12
    assert crossing(clock, 2) - crossing(data) == pytest.approx(value, abs=1.1e-12)


def test_wide_low_pulse_starts_its_first_pulse_earlier():
    run = search.trial_run(flop(), Trial("min_pulse_width", "fall", 0.05e-9, 0.4e-9, 4.0e-9, 1))
    clock = run.waves["CLK"]
    assert clock.times[1] - ends(clock, 0) == pytest.approx(search.HISTORY_FLAT, abs=1.1e-12)
    assert crossing(clock, 2) - crossing(clock, 1) == pytest.approx(4.0e-9, abs=1e-12)


def test_pulse_narrower_than_its_ramp_fails_untried():
    ramp = deck.ramp(0.4e-9)
    assert not search.full_swing(Trial("min_pulse_width", "rise", 0.05e-9, 0.4e-9, ramp + 0.5e-12, 1))
    assert search.full_swing(Trial("min_pulse_width", "rise", 0.05e-9, 0.4e-9, ramp + 1e-12, 1))
    assert search.full_swing(Trial("setup_rising", "rise", 0.05e-9, 0.4e-9, -1e-9, 1))


@pytest.mark.parametrize("kind, moved", [("setup_rising", 1e-12), ("hold_rising", -1e-12)])
def test_data_edge_on_a_clock_corner_moves_the_harder_way(kind, moved):
    clock = (1e-9,)
    ramp = 0.1e-9
    assert search.apart(clock, ramp, 0.5e-9, 0.3e-9, kind) == 0.5e-9
    assert search.apart(clock, ramp, 0.7e-9 + 1e-25, 0.3e-9, kind) == near(0.7e-9 + moved)
    assert search.apart(clock, ramp, 1.1e-9 - 0.2e-12, 0.3e-9, kind) == near(1.1e-9 - 0.2e-12 + moved)


# ------------------------------------------------------------------------------
# Session output
# ------------------------------------------------------------------------------

NAMES = {("delay", "q"): "trial_delay_q", ("end", "q"): "trial_end_q"}


def test_trial_of_a_real_session_that_stores():
    figures = search.trial_figures((CASES / "trial_pass.out").read_text(), NAMES, "case")
    assert figures["delay", "q"] == near(6.141390e-10)
    assert figures["end", "q"] == near(3.3)


def test_trial_of_a_real_session_where_q_never_moves():
    figures = search.trial_figures((CASES / "trial_failed.out").read_text(), NAMES, "case")
    assert figures["delay", "q"] is None
    assert figures["end", "q"] == near(3.858834e-11)


@pytest.mark.parametrize("old, new, message", [
    ("trial_end_q         =  3.300000e+00", "", "no single value of trial_end_q"),
    ("trial_end_q         =  3.300000e+00", "trial_end_q         =  nan", "no single value of trial_end_q"),
    ("trial_delay_q       =  6.141390e-10", "", "no single value of trial_delay_q"),
    ("No. of Data Rows : 1923", "doAnalyses: TRAN:  Timestep too small; time = 1e-09", "Timestep too small"),
    ("No. of Data Rows : 1923", "Error: no such vector", "ngspice: Error: no such vector"),
])
def test_garbled_trial_fails(old, new, message):
    text = (CASES / "trial_pass.out").read_text()
    assert old in text
    with pytest.raises(SearchError, match=message):
        search.trial_figures(text.replace(old, new), NAMES, "case")


# ------------------------------------------------------------------------------
# Table order and warm starts
# ------------------------------------------------------------------------------

class Fake:
    """A searcher whose edge is a plain function of the slews and stored bit."""

    def __init__(self, edge):
        self.edge = edge
        self.calls = []

    def search(self, kind, edge, data, clock, bit, start, width, ceiling=None):
        self.calls.append((data, clock, bit, start, width))
        return self.edge(data, clock, bit)


def test_constraint_table_snakes_and_starts_from_the_entries_found():
    fake = Fake(lambda data, clock, bit: 1e-10 * (1 + 10 * data / 1e-9) + clock / 10)
    table = search.constraint(flop(), None, "setup_rising", "rise", fake)
    slews = [slew * 1e-9 for slew in search.SLEWS_NS]
    index = {slew: k for k, slew in enumerate(slews)}
    visited = [(index[data], index[clock]) for data, clock, *_ in fake.calls]
    assert visited == search.order()
    assert fake.calls[0][3:] == (search.GUESS["setup_rising"], search.FIRST_WIDTH)

    # each later start comes from the entries found before it
    found = [[None] * len(slews) for _ in slews]
    for (i, j), call in zip(visited, fake.calls):
        if (i, j) != (0, 0):
            start, width = search.warm_start(found, i, j)
            assert call[3:] == (near(start), width)
        found[i][j] = fake.edge(slews[i], slews[j], 1)
    short = [(i, j) for (i, j), call in zip(visited, fake.calls) if call[4] == search.SHORT_WIDTH]
    assert short == [(1, 1), (1, 0), (2, 1), (2, 2)]

    # rows by D slew, columns by clock slew
    assert table[2][0] == near(fake.edge(slews[2], slews[0], 1))
    assert table[0][2] == near(fake.edge(slews[0], slews[2], 1))


@pytest.mark.parametrize("wider", [0, 1])
def test_pulse_width_is_the_wider_of_both_bits(wider):
    fake = Fake(lambda data, clock, bit: 0.3e-9 + (0.1e-9 if bit == wider else 0.0) + clock / 10)
    row = search.constraint(flop(), None, "min_pulse_width", "rise", fake)
    slews = [slew * 1e-9 for slew in search.SLEWS_NS]
    assert row == [near(0.4e-9 + slew / 10) for slew in slews]


def test_pulse_search_starts_no_lower_than_its_ramp():
    # the 0.4 ns point needs 0.92 ns, less than the 2.5 ns ramp of the next slew
    fake = Fake(lambda data, clock, bit: max(0.92e-9, deck.ramp(clock) + 5e-12))
    search.constraint(flop(), None, "min_pulse_width", "fall", fake)
    for data, clock, bit, start, width in fake.calls:
        assert start >= deck.ramp(clock) + 1e-12
    slowest = search.SLEWS_NS[-1] * 1e-9
    starts = [start for _, clock, _, start, _ in fake.calls if clock == slowest]
    assert starts[0] == near(deck.ramp(slowest) + 1e-12)


@pytest.mark.parametrize("kind, edge, bit", [("setup_rising", "rise", 1), ("setup_rising", "fall", 0),
                                             ("hold_rising", "rise", 0), ("hold_rising", "fall", 1)])
def test_stored_bit_of_each_constraint(kind, edge, bit):
    assert search.captured(kind, edge) == bit


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

RC = "* rc delay\n.param r=1k\nr1 a b {r}\nc1 b 0 1p\nv1 a 0 pwl(0 0 1n 1)\n.end\n"


def delay_of(text):
    return float(re.search(r"^t50\s*=\s*(\S+)", text, re.M).group(1))


def test_session_reads_each_trial_to_its_own_marker(tmp_path):
    session = search.Session(tmp_path, RC)
    try:
        first = session.send(["tran 10p 5n", "meas tran t50 when v(b)=0.5", "destroy all"])
        second = session.send(["alterparam r=2k", "reset", "tran 10p 5n", "meas tran t50 when v(b)=0.5",
                               "destroy all"])
    finally:
        session.close()
    assert len(re.findall(r"^t50\s*=", first, re.M)) == len(re.findall(r"^t50\s*=", second, re.M)) == 1
    assert delay_of(second) - 1e-9 > 1.9 * (delay_of(first) - 1e-9) > 0
    assert "session.log" in [path.name for path in tmp_path.iterdir()]


def test_session_whose_ngspice_stopped_fails(tmp_path):
    session = search.Session(tmp_path, RC)
    try:
        with pytest.raises(SearchError, match="ngspice (has )?stopped"):
            session.send(["quit"])
            session.send(["tran 10p 5n"])
    finally:
        session.close()


# ------------------------------------------------------------------------------
# Starts from found entries
# ------------------------------------------------------------------------------

def holds(value, trials):
    """The value was tried and works, and a value at most the resolution below it failed."""
    results = dict(trials)
    return results.get(value) is True and any(
        not result and value - search.RESOLUTION - 1e-15 <= tried < value for tried, result in trials)


@pytest.mark.parametrize("offset, count", [(-4.5e-12, 2), (-5.5e-12, 4), (4.5e-12, 2), (5.5e-12, 4)])
def test_short_step_around_the_start(offset, count):
    start = 0.3e-9
    works, tried = boundary(start + offset)
    value, trials = search.bisect(works, start, search.SHORT_WIDTH)
    assert start + offset <= value < start + offset + search.RESOLUTION
    assert holds(value, trials)
    assert len(tried) == count


@pytest.mark.parametrize("offset", [0.8013e-9, -0.8013e-9, 2.5487e-9, -2.5487e-9])
def test_short_step_far_from_the_boundary_still_ends_within_the_resolution(offset):
    works, tried = boundary(0.2e-9 + offset)
    value, trials = search.bisect(works, 0.2e-9, search.SHORT_WIDTH)
    assert 0.2e-9 + offset <= value < 0.2e-9 + offset + search.RESOLUTION
    assert holds(value, trials)
    assert len(tried) <= 18


@pytest.mark.parametrize("offset, message", [(2.6e-9, "nothing works"), (-2.6e-9, "everything works")])
def test_short_step_that_never_brackets_fails(offset, message):
    # 5 ps doubled up to 1.28 ns reaches 2.555 ns from the start
    works, _ = boundary(0.2e-9 + offset)
    with pytest.raises(SearchError, match=message):
        search.bisect(works, 0.2e-9, search.SHORT_WIDTH)


def empty():
    return [[None] * 3 for _ in range(3)]


@pytest.mark.parametrize("previous, above, diagonal", [(0.30e-9, 0.25e-9, 0.20e-9), (0.20e-9, 0.25e-9, 0.30e-9),
                                                        (0.25e-9, 0.30e-9, 0.20e-9)])
def test_start_from_three_entries(previous, above, diagonal):
    # row 1 runs from right to left, row 2 from left to right
    table = empty()
    table[1][2], table[0][1], table[0][2] = previous, above, diagonal
    assert search.warm_start(table, 1, 1) == (near(previous + above - diagonal), search.SHORT_WIDTH)
    table = empty()
    table[2][0], table[1][1], table[1][0] = previous, above, diagonal
    assert search.warm_start(table, 2, 1) == (near(previous + above - diagonal), search.SHORT_WIDTH)


@pytest.mark.parametrize("i, j, known, start", [(0, 1, (0, 0), 0.1e-9), (0, 2, (0, 1), 0.1e-9),
                                                 (1, 2, (0, 2), 0.1e-9), (2, 0, (1, 0), 0.1e-9)])
def test_start_from_one_entry_takes_the_warm_step(i, j, known, start):
    table = empty()
    table[known[0]][known[1]] = start
    assert search.warm_start(table, i, j) == (start, search.WARM_WIDTH)


def test_start_with_nothing_found_fails():
    with pytest.raises(SearchError, match="row 1, column 1"):
        search.warm_start(empty(), 1, 1)


class Bisecting(Fake):
    """A searcher that bisects a plain boundary of the slews and stored bit."""

    def search(self, kind, edge, data, clock, bit, start, width, ceiling=None):
        self.calls.append((data, clock, bit, start, width))
        works, _ = boundary(self.edge(data, clock, bit))
        value, trials = search.bisect(works, start, width, ceiling=ceiling)
        assert holds(value, trials)
        return value


def test_table_starts_only_from_entries_already_found():
    fake = Bisecting(lambda data, clock, bit: 1.013e-10 + 0.3 * data + 0.1 * clock + 0.2 * data * clock / 1e-9)
    table = search.constraint(flop(), None, "setup_rising", "rise", fake)
    found = empty()
    for (i, j), (data, clock, _, start, width) in zip(search.order(), fake.calls):
        if (i, j) != (0, 0):
            assert (start, width) == search.warm_start(found, i, j)
        found[i][j] = table[i][j]
        assert fake.edge(data, clock, 1) <= table[i][j] < fake.edge(data, clock, 1) + search.RESOLUTION
    assert [width for *_, width in fake.calls].count(search.SHORT_WIDTH) == 4


def test_table_whose_starts_mislead_ends_within_the_resolution():
    # D slew and clock slew interact, so the starts from three entries miss by
    # 84 ps to 1.2 ns
    fake = Bisecting(lambda data, clock, bit: 0.1013e-9 - 0.5 * data * clock / 1e-9 * (1 if clock > data else -1))
    table = search.constraint(flop(), None, "hold_rising", "rise", fake)
    misses = [abs(start - fake.edge(data, clock, bit))
              for data, clock, bit, start, width in fake.calls if width == search.SHORT_WIDTH]
    assert len(misses) == 4 and min(misses) > 80e-12
    slews = [slew * 1e-9 for slew in search.SLEWS_NS]
    for i, data in enumerate(slews):
        for j, clock in enumerate(slews):
            edge = fake.edge(data, clock, 0)
            assert edge <= table[i][j] < edge + search.RESOLUTION


def test_table_with_an_entry_that_never_brackets_fails():
    fake = Bisecting(lambda data, clock, bit: 5e-9 if data > 1e-9 and 0.1e-9 < clock < 1e-9 else 0.2013e-9)
    with pytest.raises(SearchError, match="nothing works"):
        search.constraint(flop(), None, "setup_rising", "rise", fake)


# ------------------------------------------------------------------------------
# Second pulse search and its ceiling
# ------------------------------------------------------------------------------

def test_start_that_works_at_the_ceiling_ends_the_search():
    works, tried = boundary(0.2e-9)
    value, trials = search.bisect(works, 0.3e-9, search.WARM_WIDTH, ceiling=0.3e-9)
    assert value == near(0.3e-9)
    assert trials == [(near(0.3e-9), True)] and len(tried) == 1


def test_start_just_above_the_ceiling_searches_on():
    works, tried = boundary(0.2e-9)
    value, trials = search.bisect(works, 0.3e-9, search.WARM_WIDTH, ceiling=0.299e-9)
    assert 0.2e-9 <= value < 0.2e-9 + search.RESOLUTION
    assert holds(value, trials) and len(tried) > 1


def test_start_that_fails_searches_as_without_a_ceiling():
    works, _ = boundary(0.4013e-9)
    plain = search.bisect(works, 0.3e-9, search.WARM_WIDTH)
    capped = search.bisect(works, 0.3e-9, search.WARM_WIDTH, ceiling=0.3e-9)
    assert capped == plain


FLOOR = deck.ramp(0.4e-9) + 1e-12


@pytest.mark.parametrize("found, floors, expected", [
    ([], [FLOOR], None),
    ([0.5e-9], [FLOOR], 0.5e-9),
    ([FLOOR], [FLOOR], FLOOR),
    ([FLOOR + 1e-12], [FLOOR], None),
    ([2.7e-9], [], 2.7e-9),
])
def test_ceiling_only_where_the_next_start_is_its_floor(found, floors, expected):
    assert search.ceiling(found, floors) == expected


class Counting(Fake):
    """A searcher that bisects a plain boundary and counts the trials of each call."""

    def __init__(self, edge):
        super().__init__(edge)
        self.counts = []

    def search(self, kind, edge, data, clock, bit, start, width, ceiling=None):
        self.calls.append((data, clock, bit, start, width))
        works, tried = boundary(self.edge(data, clock, bit))
        value, _ = search.bisect(works, start, width, ceiling=ceiling)
        self.counts.append(len(tried))
        return value


@pytest.mark.parametrize("wider", [1, 0])
def test_pulse_row_is_the_wider_bit_whichever_is_searched_first(wider):
    # at 0.05 ns both widths lie below the next floor, at 0.4 ns both are the floor
    fast = search.SLEWS_NS[0] * 1e-9

    def edge(data, clock, bit):
        if clock > fast:
            return deck.ramp(clock) + 1e-12
        return 0.3013e-9 + (0.1e-9 if bit == wider else 0.0)

    fake = Counting(edge)
    row = search.constraint(flop(), None, "min_pulse_width", "fall", fake)
    assert 0.4013e-9 <= row[0] < 0.4013e-9 + search.RESOLUTION
    assert (fake.counts[1] == 1) == (wider == 1)


def test_second_pulse_above_the_next_floor_is_searched_in_full():
    # the first bit needs more than the next clock's floor, so the next start
    # depends on the second bit's own width
    def edge(data, clock, bit):
        if clock > search.SLEWS_NS[0] * 1e-9:
            return deck.ramp(clock) + 1e-12
        return 0.7013e-9 if bit == 1 else 0.5013e-9

    fake = Counting(edge)
    row = search.constraint(flop(), None, "min_pulse_width", "fall", fake)
    assert fake.counts[1] > 1
    assert 0.7013e-9 <= row[0] < 0.7013e-9 + search.RESOLUTION


# ------------------------------------------------------------------------------
# Hold tables from the setup table
# ------------------------------------------------------------------------------

def setup_table():
    slews = [slew * 1e-9 for slew in search.SLEWS_NS]
    return [[0.2e-9 + 0.1 * data - 0.05 * clock for clock in slews] for data in slews]


def test_hold_entry_starts_from_the_window_of_its_neighbour():
    setup = [[0.250e-9, 0.195e-9, 0.175e-9], [0.380e-9, 0.320e-9, 0.300e-9], [0.740e-9, 0.680e-9, 0.660e-9]]
    table = empty()
    table[0][0] = -0.145e-9
    assert search.window_start(setup, table, 0, 1) == (near(-0.145e-9 + 0.250e-9 - 0.195e-9), search.SHORT_WIDTH)
    table[0][2] = -0.035e-9
    assert search.window_start(setup, table, 1, 2) == (near(-0.035e-9 + 0.175e-9 - 0.300e-9), search.SHORT_WIDTH)


def test_hold_table_from_a_constant_window_takes_two_trials_an_entry():
    setup = setup_table()
    slews = [slew * 1e-9 for slew in search.SLEWS_NS]
    index = {slew: k for k, slew in enumerate(slews)}

    # a window of 0.12 ns at every point, on the 5 ps grid of the first entry
    fake = Counting(lambda data, clock, bit: 0.12e-9 - setup[index[data]][index[clock]] + 1e-12)
    table = search.constraint(flop(), None, "hold_rising", "rise", fake, setup)
    for i, data in enumerate(slews):
        for j, clock in enumerate(slews):
            edge = fake.edge(data, clock, 0)
            assert edge <= table[i][j] < edge + search.RESOLUTION
    assert fake.counts[1:] == [2] * 8
    assert [call[4] for call in fake.calls[1:]] == [search.SHORT_WIDTH] * 8


def test_hold_table_whose_window_moves_still_ends_within_the_resolution():
    setup = setup_table()
    fake = Bisecting(lambda data, clock, bit: 0.1013e-9 + 0.4 * data - 0.3 * clock)
    table = search.constraint(flop(), None, "hold_rising", "fall", fake, setup)
    slews = [slew * 1e-9 for slew in search.SLEWS_NS]
    for i, data in enumerate(slews):
        for j, clock in enumerate(slews):
            edge = fake.edge(data, clock, 1)
            assert edge <= table[i][j] < edge + search.RESOLUTION


def test_hold_start_without_a_neighbour_or_a_whole_setup_table_fails():
    setup = setup_table()
    with pytest.raises(SearchError, match="row 1, column 1"):
        search.window_start(setup, empty(), 1, 1)
    table = empty()
    table[0][0] = -0.1e-9
    setup[2][2] = None
    with pytest.raises(SearchError, match="setup table"):
        search.window_start(setup, table, 0, 1)


# ------------------------------------------------------------------------------
# Trials of a session
# ------------------------------------------------------------------------------

TT = cells.Corner("tt_025C_3v30", "tt", 3.3, 25)
REFERENCE = 600e-12
CLOCK = 0.05e-9


class Replies:
    """A session that answers each send with the next text and keeps the lines."""

    def __init__(self, *texts):
        self.texts = list(texts)
        self.sent = []

    def send(self, lines):
        self.sent.append(list(lines))
        if not self.texts:
            raise AssertionError(f"no reply left for {lines}")
        return self.texts.pop(0)


PAUSED = "1 : condition met: stop  when time > 1e-09\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
NEVER = " meas tran trial_delay_q trig v(clk) val=1.65 td=1e-10 rise=1 targ v(q) val=1.65 td=1e-10 rise=1 failed!\n"


def delay_text(value):
    return f"trial_delay_q       =  {value:e} targ=  1e-09 trig=  4e-10\n"


def end_text(value):
    return f"trial_end_q         =  {value:e}\n"


def setup_trial(value=0.3e-9, bit=1, data=0.05e-9):
    return Trial("setup_rising", "rise" if bit else "fall", data, CLOCK, value, bit)


def searcher(session):
    return search.Searcher(flop(), TT, session, {(CLOCK, 1): REFERENCE, (CLOCK, 0): REFERENCE})


@pytest.mark.parametrize("delay, resumed", [(659.9e-12, True), (660.1e-12, False)])
def test_trial_goes_on_only_where_q_crossed_within_the_limit(delay, resumed):
    session = Replies(PAUSED + delay_text(delay), end_text(3.3))
    found, correct, _ = searcher(session).measure(setup_trial(), REFERENCE)
    assert found == near(delay)
    assert correct == resumed
    assert ("resume" in session.sent[1]) == resumed
    assert session.sent[1][-1] == "destroy all" and session.sent[1][0] == "delete all"


def test_trial_where_q_never_crossed_ends_at_the_pause():
    session = Replies(PAUSED + NEVER, "")
    found, correct, _ = searcher(session).measure(setup_trial(), REFERENCE)
    assert found is None and not correct
    assert session.sent[1] == ["delete all", "destroy all"]


def test_trial_pauses_two_steps_past_the_limit():
    session = Replies(PAUSED + delay_text(650e-12), end_text(3.3))
    searcher(session).measure(setup_trial(), REFERENCE)
    run = search.trial_run(flop(), setup_trial())
    edge = run.measures["delay", "q"][5] + 1e-12 + deck.ramp(CLOCK) / 2
    stop = next(line for line in session.sent[0] if line.startswith("stop when time > "))
    assert float(stop.split()[-1]) == near(edge + 1.1 * REFERENCE + 4e-12)
    assert session.sent[0].index(stop) < next(index for index, line in enumerate(session.sent[0])
                                              if line.startswith("tran "))


def test_trial_whose_limit_lies_past_its_stop_runs_whole():
    session = Replies(delay_text(700e-12) + end_text(0.1))
    found, correct, _ = searcher(session).measure(setup_trial(), 5e-9)
    assert found == near(700e-12) and not correct
    assert len(session.sent) == 1 and not [line for line in session.sent[0] if line.startswith("stop ")]


def test_reference_trial_runs_whole():
    session = Replies(delay_text(REFERENCE) + end_text(3.3))
    probe = search.Searcher(flop(), TT, session)
    assert probe.find_reference(CLOCK, 1) == near(REFERENCE)
    assert probe.references == {(CLOCK, 1): near(REFERENCE)}
    assert not [line for line in session.sent[0] if line.startswith("stop ")]
    assert "setup of D rise" in session.sent[0][0] and ": 3 ns" in session.sent[0][0]


@pytest.mark.parametrize("text, message", [
    (delay_text(650e-12), "did not pause"),
    (PAUSED + "trial_delay_q       =  nan\n", "no single value of trial_delay_q"),
    (PAUSED + "Error: no such vector q\n" + delay_text(650e-12), "no such vector"),
])
def test_garbled_paused_trial_fails(text, message):
    with pytest.raises(SearchError, match=message):
        searcher(Replies(text, end_text(3.3))).measure(setup_trial(), REFERENCE)


def test_resumed_trial_without_an_end_level_fails():
    session = Replies(PAUSED + delay_text(650e-12), "")
    with pytest.raises(SearchError, match="no single value of trial_end_q"):
        searcher(session).measure(setup_trial(), REFERENCE)


def test_trial_without_its_reference_fails():
    probe = search.Searcher(flop(), TT, Replies(), {(CLOCK, 1): REFERENCE})
    with pytest.raises(SearchError, match="no reference trial at clock slew 0.05 ns for Q at 0"):
        probe.works("setup_rising", "fall", 0.05e-9, CLOCK, 0)(0.3e-9)


def test_reset_only_where_the_seeds_change():
    texts = [PAUSED + NEVER, ""] * 3
    session = Replies(*texts)
    probe = searcher(session)
    for trial in (setup_trial(0.3e-9), setup_trial(0.2e-9, data=0.4e-9), setup_trial(0.3e-9, bit=0)):
        probe.measure(trial, REFERENCE)
    first, second, third = (session.sent[index] for index in (0, 2, 4))
    assert "reset" in first and "reset" not in second and "reset" in third
    assert [line for line in first if line.startswith("alterparam load=")] == ["alterparam load=1.5e-14"]
    for lines in (first, second, third):
        assert sum(line.startswith("alter @vclk[pwl]") for line in lines) == 1
        assert sum(line.startswith("alter @vd[pwl]") for line in lines) == 1
        assert not [line for line in lines if line.startswith("alterparam clk_") or line.startswith("alterparam d_")]
    assert probe.trials == 3
