# ==============================================================================
# test_characterise.py  characteriser decks and measurements
# ==============================================================================

from pathlib import Path

import pytest

from tuvex.characterise import cells, deck, measure
from tuvex.characterise.cells import Cell, CellError, Corner
from tuvex.characterise.deck import DeckError
from tuvex.characterise.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "characterise"

TT = Corner("tt_025C_3v30", "tt", 3.3, 25)
MODELS = [".param mc_mm_switch=0", ".include /models/tt.spice"]
SUPPLY_PORTS = [("VGND", "I"), ("VNB", "I"), ("VPB", "I"), ("VPWR", "I")]


def near(value):
    """pytest.approx without its absolute margin of 1e-12, which would pass any
    femtofarad or picosecond figure."""
    return pytest.approx(value, rel=1e-6, abs=0)


def inverter():
    return Cell("tuvex__inv_1", [("A", "I"), *SUPPLY_PORTS, ("Y", "O")], {"Y": "!A"}, 5.8608, ["Y"])


def flop():
    ports = [("CLK", "I"), ("D", "I"), ("Q", "O"), *SUPPLY_PORTS]
    nets = ["Q", "m1", "clkb", "db", "m2", "mf", "s2", "s1", "sf", "clki"]
    return Cell("tuvex__dff_tg_1", ports, {"Q": "IQ"}, 52.7472, nets, {}, cells.FLOPS["tuvex__dff_tg_1"])


def tie():
    return Cell("tuvex__tie_1", [*SUPPLY_PORTS, ("HI", "O"), ("LO", "O")], {"HI": "1", "LO": "0"},
                5.8608, ["HI", "LO"], {"HI": 1, "LO": 0})


def control(text):
    lines = text.splitlines()
    return lines[lines.index(".control"):]


# ------------------------------------------------------------------------------
# Deck writer
# ------------------------------------------------------------------------------

def test_deck_writes_out_the_corner_and_has_no_lib():
    text = deck.deck(inverter(), TT, MODELS, "/build/extracted/tuvex__inv_1.spice")
    lines = text.splitlines()
    assert lines[1:3] == MODELS
    assert not [line for line in lines if line.split()[:1] == [".lib"]]
    assert "set num_threads=1" in lines
    assert ".temp 25" in lines and ".param vdd=3.3" in lines


def test_deck_refuses_a_lib_of_the_combined_models():
    models = [".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    with pytest.raises(DeckError, match=r"\.lib"):
        deck.deck(inverter(), TT, models, "/x.spice")


def test_every_operating_point_follows_a_transient_and_all_seeds():
    lines = control(deck.deck(inverter(), TT, MODELS, "/x.spice"))
    assert ".op" not in [line.split()[0] for line in lines if line.split()]
    ops = [index for index, line in enumerate(lines) if line == "op"]
    assert len(ops) == 2
    for index in ops:
        before = lines[:index]
        last_tran = max(number for number, line in enumerate(before) if line.startswith("tran "))
        seeds = [line for line in before[last_tran:] if line.startswith("alterparam seed0=$&")]
        assert len(seeds) == 1


@pytest.mark.parametrize("lines, message", [
    ([".op"], "bare .op"),
    (["op"], "seeded with 0 of 1"),
    (["tran 1n 10n", "op"], "seeded with 0 of 1"),
    (["tran 1n 10n", "alterparam seed0=$&s0", "op", "op"], "seeded with 0 of 1"),
    ([".lib /x/sky130.lib.spice tt"], r"\.lib"),
])
def test_check_refuses_an_unseeded_operating_point(lines, message):
    with pytest.raises(DeckError, match=message):
        deck.check(lines, 1)


def test_check_passes_a_seeded_operating_point():
    deck.check(["tran 1n 10n", "alterparam seed0=$&s0", "alterparam seed1=$&s1", "reset", "op"], 2)
    with pytest.raises(DeckError, match="seeded with 1 of 2"):
        deck.check(["tran 1n 10n", "alterparam seed0=$&s0", "reset", "op"], 2)


def test_tie_deck_writes_its_state_and_has_no_arcs():
    text = deck.deck(tie(), TT, MODELS, "/x.spice")
    lines = text.splitlines()
    assert not [line for line in lines if line.startswith(".ic")]
    start = lines.index("echo step leakage state")
    assert lines[start + 1:start + 4] == ["alterparam seed0=3.3", "alterparam seed1=0", "reset"]
    assert "step leakage state" in text
    assert "meas tran a_" not in text


@pytest.mark.parametrize("make, count", [(inverter, 26), (flop, 46)])
def test_reference_point_runs_at_a_tenth_of_the_step(make, count):
    runs = deck.points(make())
    assert len(runs) == count
    assert runs[-1].label.endswith("_ref")
    assert runs[-1].step == near(runs[0].step / 10)
    assert (runs[-1].waves, runs[-1].load) == (runs[0].waves, runs[0].load)


def steps(lines):
    """The control lines of a deck cut at each echo step."""
    starts = [index for index, line in enumerate(lines) if line.startswith("echo step ")]
    return [lines[start:end] for start, end in zip(starts, starts[1:] + [len(lines)])]


def test_table_deck_resets_only_where_the_seeds_change():
    cell = flop()
    runs = deck.points(cell)
    blocks = steps(control(deck.deck(cell, TT, MODELS, "/x.spice")))[:len(runs)]
    held = None
    for run, block in zip(runs, blocks):
        seeds = deck.start_seeds(cell, run.bit, run.waves)
        assert block[0] == f"echo step {run.describe()}"
        assert ("reset" in block) == (seeds != held)
        if seeds == held:
            assert not [line for line in block if line.startswith("alterparam")]
            assert [line.split(" = ")[0] for line in block if line.startswith("alter ")] == \
                ["alter @vclk[pwl]", "alter @vd[pwl]", "alter @cload_q[capacitance]"]
            load = next(line for line in block if line.startswith("alter @cload_q"))
            assert float(load.split(" = ")[1]) == near(run.load)
        held = seeds
    assert sum("reset" in block for block in blocks) == 5


def test_alter_lines_write_each_point_as_numparam_does():
    # %.15e and %.15g of 5.650666667e-09 parse to different doubles in ngspice
    wave = deck.Wave((0, 1, 0), (5.650666667e-09, 8e-09), 8.333333333e-11)
    assert deck.alter_lines(inverter(), {"A": wave}, 10e-9, 3.3) == [
        "alter @va[pwl] = [ 0 0.000000000000000e+00 5.650666667000000e-09 0.000000000000000e+00 "
        "5.734000000330000e-09 3.300000000000000e+00 8.000000000000000e-09 3.300000000000000e+00 "
        "8.083333333330001e-09 0.000000000000000e+00 ]"]


def test_alter_lines_without_a_wave_or_with_too_many_edges_fail():
    with pytest.raises(DeckError, match="no wave for A"):
        deck.alter_lines(inverter(), {}, 10e-9, 3.3)
    with pytest.raises(DeckError, match="does not fit"):
        deck.alter_lines(inverter(), {"A": deck.Wave((0, 1, 0, 1), (1e-9, 2e-9, 3e-9), 1e-10)}, 10e-9, 3.3)


def test_flop_deck_seeds_its_latches_and_forces_nothing():
    text = deck.deck(flop(), TT, MODELS, "/x.spice")
    lines = text.splitlines()
    assert not [line for line in lines if line.startswith(".ic")]
    assert any(line.startswith(".nodeset v(q)={seed0}") for line in lines)
    assert len([line for line in lines if line.startswith("echo step leakage")]) == 8
    deck.check(lines, 10)


def test_flop_operating_point_takes_the_last_input_levels():
    lines = control(deck.deck(flop(), TT, MODELS, "/x.spice"))
    start = lines.index("echo step leakage CLK&!D&Q")
    op = lines.index("op", start)
    before = lines[start:op]
    last_tran = max(index for index, line in enumerate(before) if line.startswith("tran "))
    levels = [line for line in before[last_tran:] if line.startswith("alterparam clk_v") or
              line.startswith("alterparam d_v")]
    assert levels == [f"alterparam clk_v{index}=1" for index in range(5)] + \
                     [f"alterparam d_v{index}=0" for index in range(3)]


def test_flop_state_writes_the_bit_before_the_clock_and_d_settle():
    waves, bit = deck.state_waves(flop(), {"CLK": 0, "D": 1, "Q": 0})
    assert bit == 0
    assert waves["CLK"].levels == (0, 1, 0)
    assert waves["D"].levels == (0, 1)
    assert waves["D"].times[0] > waves["CLK"].times[-1]


@pytest.mark.parametrize("state, levels", [
    ({"CLK": 0, "D": 1, "Q": 0}, {"Q": 0, "S1": 0, "S2": 1, "M2": 1, "M1": 0}),
    ({"CLK": 1, "D": 1, "Q": 0}, {"Q": 0, "S1": 0, "S2": 1, "M2": 0, "M1": 1}),
    ({"CLK": 1, "D": 0, "Q": 1}, {"Q": 1, "SF": 1, "M2": 1, "MF": 0}),
])
def test_storage_levels_of_a_state(state, levels):
    found = deck.expected_levels(flop(), state)
    assert {net: found[net] for net in levels} == levels


TSPC = cells.Flop("CLK", "D", {}, {"QB": 0}, cells.tspc_table())


@pytest.mark.parametrize("data, clock, bit, levels", [
    (0, 0, 1, {"QB": 0, "X": 1, "Y": 1}),
    (1, 0, 0, {"QB": 1, "X": 0, "Y": 1}),
    (1, 1, 0, {"QB": 1, "X": 0, "Y": 0}),
    (0, 1, 1, {"QB": 0, "X": 0, "Y": 1}),
    (0, 1, 0, {"QB": 1, "Y": 0}),
])
def test_dynamic_nets_take_their_level_of_each_state(data, clock, bit, levels):
    assert TSPC.levels(data, clock, bit) == levels


def test_floating_net_seeds_but_is_not_checked():
    flop = cells.FLOPS["tuvex__dff_tspc_1"]
    assert "X" not in flop.levels(0, 1, 0)
    assert flop.levels(0, 1, 0, floating=True)["X"] == 1
    assert flop.levels(1, 1, 0, floating=True)["X"] == 0


def test_local_clock_nets_follow_the_clock():
    flop = cells.Flop("CLK", "D", {}, {"QB": 0}, {}, {"CLKB": 0, "CLKI": 1})
    assert flop.levels(1, 1, 0) == {"QB": 1, "CLKB": 0, "CLKI": 1}
    assert flop.levels(0, 0, 1) == {"QB": 0, "CLKB": 1, "CLKI": 0}
    assert flop.nets == ["QB", "CLKB", "CLKI"]


def test_phased_net_leaves_out_the_state_where_nothing_keeps_it():
    every = {f"d{d}c{c}q{q}" for d in (0, 1) for c in (0, 1) for q in (0, 1)}
    assert every - set(TSPC.phased["X"]) == {"d0c1q0"}
    assert set(TSPC.phased["Y"]) == every
    assert TSPC.levels(0, 0, 0)["Y"] == 0


def test_start_seeds_follow_a_clock_that_starts_high():
    cell = Cell("tuvex__dff_tspc_1", [("CLK", "I"), ("D", "I"), ("Q", "O"), *SUPPLY_PORTS], {"Q": "IQ"},
                40.0, ["Q", "qb", "x", "y", "clkb"], {}, TSPC)
    high = {"CLK": deck.Wave((1, 0)), "D": deck.Wave((1,))}
    low = {"CLK": deck.Wave((0, 1)), "D": deck.Wave((1,))}
    assert deck.start_seeds(cell, 0, high) == [(0, 0), (1, 1), (2, 0), (3, 0)]
    assert deck.start_seeds(cell, 0, low) == [(0, 0), (1, 1), (2, 0), (3, 1)]


def test_flop_has_eight_states_named_like_liberty():
    states = flop().states()
    assert len(states) == 8
    assert cells.state_name(states[1]) == "!CLK&!D&Q"
    assert cells.state_name(states[6]) == "CLK&D&!Q"


@pytest.mark.parametrize("times", [(1e-9, 1.05e-9), (1e-9, 0.5e-9)])
def test_overlapping_edges_are_refused(times):
    with pytest.raises(DeckError, match="overlap"):
        deck.wave_values(deck.Wave((0, 1, 0), times, 0.1e-9), 2, 5e-9)


def test_edges_with_ramps_of_their_own():
    wave = deck.Wave((1, 0, 1), (1e-9, 1.2e-9), (0.1e-9, 2.5e-9))
    levels, times, rises = deck.wave_values(wave, 3, 5e-9)
    assert levels == [1, 0, 1, 1] and times[:2] == [1e-9, 1.2e-9]
    assert rises == [0.1e-9, 2.5e-9, 2.5e-9]
    points = deck.alter_lines(inverter(), {"A": deck.Wave((1, 0, 1), (1e-9, 1.2e-9), (0.1e-9, 2.5e-9))},
                              5e-9, 3.3)[0].split()
    assert points[8:10] == ["1.100000000000000e-09", "0.000000000000000e+00"]
    assert points[12:14] == ["3.700000000000000e-09", "3.300000000000000e+00"]


@pytest.mark.parametrize("ramps, message", [((0.1e-9, 0.2e-9), "takes one ramp for every edge"),
                                            ((0.1e-9,), "1 ramps for 2 edges")])
def test_ramps_of_their_own_only_by_alter_and_one_each(ramps, message):
    with pytest.raises(DeckError, match=message):
        deck.wave_lines(inverter(), {"A": deck.Wave((0, 1, 0), (1e-9, 2e-9), ramps)}, 5e-9)


@pytest.mark.parametrize("ramps", [(0.1e-9, 0.2e-9), (0.25e-9, 0.1e-9)])
def test_overlap_is_judged_by_the_earlier_edge_ramp(ramps):
    wave = deck.Wave((0, 1, 0), (1e-9, 1.2e-9), ramps)
    if ramps[0] >= 0.2e-9:
        with pytest.raises(DeckError, match="overlap"):
            deck.wave_values(wave, 2, 5e-9)
    else:
        assert deck.wave_values(wave, 2, 5e-9)[2] == list(ramps)


def test_wave_beyond_its_source_is_refused():
    with pytest.raises(DeckError, match="does not fit"):
        deck.wave_values(deck.Wave((0, 1, 0, 1), (1e-9, 2e-9, 3e-9), 0.1e-9), 2, 5e-9)


# ------------------------------------------------------------------------------
# Measurements from a log
# ------------------------------------------------------------------------------

def end_level(cell, run, key):
    """The level that a settled output shows at the end of a window."""
    figure, edge = key
    if figure.startswith("end_"):
        return run.bit
    arc = cell.arcs[0]
    out = edge if arc.kind == "rising_edge" else arc.output_edge(edge)
    return 1 if out == "rise" else 0


def fake_log(cell, corner, change=None):
    """A log with plausible figures for every name that the deck prints."""
    lines = []
    for run in deck.points(cell):
        lines.append(f"step {run.describe()}")
        for key, name in run.names().items():
            figure, edge = key
            value = {"delay": 1e-10, "slew": 8e-11, "energy": 1e-14,
                     "charge": 4e-15 * corner.vdd * (1 if edge == "rise" else -1)}.get(figure)
            if figure.startswith("end"):
                value = end_level(cell, run, key) * corner.vdd
            lines.append(f"{name} = {value:.6e}")
    for index, state in enumerate(cell.states()):
        lines.append("step leakage")
        names = deck.state_names(cell, index)
        lines.append(f"{names['power']} = {1e-11 * (index + 1):.6e}")
        for net, level in deck.expected_levels(cell, state).items():
            lines.append(f"{names[net]} = {level * corner.vdd:.6e}")
    lines.append("step done")
    text = "\n".join(lines) + "\n"
    for old, new in (change or {}).items():
        assert old in text
        text = text.replace(old, new, 1)
    return text


CONSTRAINTS = {"slews": [0.05e-9, 0.4e-9, 1.5e-9],
               **{kind: {"rise": [[1e-10] * 3] * 3, "fall": [[2e-10] * 3] * 3}
                  for kind in ("setup_rising", "hold_rising")},
               "min_pulse_width": {"rise": [3e-10] * 3, "fall": [4e-10] * 3}}


def test_fake_log_gives_full_tables():
    figures = measure.results(inverter(), TT, fake_log(inverter(), TT))
    arc = figures["arcs"][0]
    assert arc["sense"] == "negative_unate"
    assert arc["cell_fall"][4][4] == near(1e-10)
    assert figures["capacitance"]["A"] == {"rise": near(4e-15), "fall": near(4e-15)}
    assert figures["largest_leakage"] == ["A", near(2e-11)]


def test_rise_energy_takes_off_the_load_and_leakage():
    figures = measure.results(inverter(), TT, fake_log(inverter(), TT))
    point = deck.points(inverter())[0]
    start, end = point.windows["fall"]
    expected = 3.3 * 1e-14 - 1e-11 * (end - start) - 1e-15 * 3.3 ** 2
    assert figures["arcs"][0]["rise_power"][0][0] == near(expected)
    start, end = point.windows["rise"]
    assert figures["arcs"][0]["fall_power"][0][0] == near(3.3 * 1e-14 - 2e-11 * (end - start))


@pytest.mark.parametrize("change, message", [
    ({"a_y_23_delay_rise = 1.000000e-10\n": ""}, r"no value of a_y_23_delay_rise \(arc A-Y at input slew 0.4 ns and load 30 fF\)"),
    ({"a_y_23_slew_fall = 8.000000e-11": "a_y_23_slew_fall = nan"}, "not a number"),
    ({"state1_power = 2.000000e-11": "state1_power = failed"}, "not a number"),
    ({"step done\n": ""}, "stopped before the end"),
    ({"step arc A-Y at input slew 0.8 ns and load 5 fF\n":
      "step arc A-Y at input slew 0.8 ns and load 5 fF\nError: no such vector\n"},
     r"at tt_025C_3v30, arc A-Y at input slew 0.8 ns and load 5 fF: ngspice: Error"),
    ({"a_y_00_end_fall = 3.300000e+00": "a_y_00_end_fall = 3.260000e+00"}, "not settled"),
    ({"a_y_40_slew_rise = 8.000000e-11": "a_y_40_slew_rise = -8.000000e-11"}, "slew is not positive"),
    ({"state0_y = 3.300000e+00": "state0_y = 1.600000e+00"}, r"leakage !A: Y holds 1.600 V"),
    ({"a_y_00_charge_rise = 1.320000e-14": "a_y_00_charge_rise = -1.320000e-14"}, "capacitance .* is not positive"),
])
def test_missing_or_garbled_figures_stop_the_run(change, message):
    with pytest.raises(MeasureError, match=message):
        measure.results(inverter(), TT, fake_log(inverter(), TT, change))


def test_settled_output_just_inside_the_band_passes():
    text = fake_log(inverter(), TT, {"a_y_00_end_fall = 3.300000e+00": "a_y_00_end_fall = 3.268000e+00"})
    measure.results(inverter(), TT, text)


# the table's slew is 80 ps; the error is taken against the reference
@pytest.mark.parametrize("reference, passes", [(80e-12 / 0.9901, True), (80e-12 / 0.9899, False),
                                               (80e-12 / 1.0099, True), (80e-12 / 1.0101, False)])
def test_reference_step_limit(reference, passes):
    text = fake_log(inverter(), TT, {"a_y_ref_slew_rise = 8.000000e-11": f"a_y_ref_slew_rise = {reference:.6e}"})
    if passes:
        measure.results(inverter(), TT, text)
    else:
        with pytest.raises(MeasureError, match="off the reference step"):
            measure.results(inverter(), TT, text)


def test_flop_fake_log_gives_its_tables_and_pins():
    figures = measure.results(flop(), TT, fake_log(flop(), TT), CONSTRAINTS)
    arc = figures["arcs"][0]
    assert (arc["related"], arc["pin"], arc["sense"], arc["kind"]) == ("CLK", "Q", "non_unate", "rising_edge")
    assert arc["cell_rise"][4][4] == near(1e-10)
    assert figures["capacitance"]["CLK"] == {"rise": near(4e-15), "fall": near(4e-15)}
    assert list(figures["pin_power"]["D"]) == ["!CLK", "CLK"]
    assert figures["constraints"] is CONSTRAINTS
    assert figures["flop"] == {"clock": "CLK", "data": "D", "state": "IQ"}


def test_flop_q_energy_takes_off_the_load_its_window_state_and_the_clock_edge():
    # every window draws 33 fJ, and the clock's own rising edge 99 fJ at the third slew
    change = {f"clk_{level}_2_energy_rise = 1.000000e-14": f"clk_{level}_2_energy_rise = 3.000000e-14"
              for level in (0, 1)}
    figures = measure.results(flop(), TT, fake_log(flop(), TT, change), CONSTRAINTS)
    clock = figures["pin_power"]["CLK"][""]["rise"]
    assert clock[2] > 2.9 * clock[1]
    for i, j in ((0, 0), (2, 3)):
        run = deck.points(flop())[5 * i + j]
        start, end = run.windows["rise"]
        expected = 3.3 * 1e-14 - figures["leakage"]["CLK&D&Q"] * (end - start) - run.load * 3.3 ** 2 - clock[i]
        assert figures["arcs"][0]["rise_power"][i][j] == near(expected)
        start, end = run.windows["fall"]
        expected = 3.3 * 1e-14 - figures["leakage"]["CLK&!D&!Q"] * (end - start) - clock[i]
        assert figures["arcs"][0]["fall_power"][i][j] == near(expected)


def test_flop_without_constraints_fails():
    with pytest.raises(MeasureError, match="no setup, hold or pulse width"):
        measure.results(flop(), TT, fake_log(flop(), TT))


@pytest.mark.parametrize("change, message", [
    ({"state5_m2 = 3.300000e+00": "state5_m2 = 1.000000e-03"}, r"leakage CLK&!D&Q: M2 holds 0.001 V"),
    ({"state2_s1 = 0.000000e+00": "state2_s1 = 3.000000e+00"}, r"leakage !CLK&D&!Q: S1 holds 3.000 V"),
    ({"clk_1_0_end_q_rise = 3.300000e+00": "clk_1_0_end_q_rise = 0.000000e+00"}, "Q reads 0.000 V"),
    ({"clk_q_00_end_fall = 0.000000e+00": "clk_q_00_end_fall = 3.300000e+00"}, "not settled"),
])
def test_flop_state_or_quiet_output_that_moves_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        measure.results(flop(), TT, fake_log(flop(), TT, change), CONSTRAINTS)


# the clock's figures are the larger of D low and D high, whichever that is
@pytest.mark.parametrize("larger", [0, 1])
def test_clock_figures_are_the_larger_of_both_d_levels(larger):
    charge = 4e-15 * 3.3
    energy = 1e-14
    change = {f"clk_{larger}_0_charge_rise = {charge:.6e}": f"clk_{larger}_0_charge_rise = {1.5 * charge:.6e}",
              f"clk_{larger}_2_energy_fall = {energy:.6e}": f"clk_{larger}_2_energy_fall = {2 * energy:.6e}"}
    figures = measure.results(flop(), TT, fake_log(flop(), TT, change), CONSTRAINTS)
    assert figures["capacitance"]["CLK"]["rise"] == near(6e-15)
    assert figures["capacitance"]["CLK"]["fall"] == near(4e-15)
    fall = figures["pin_power"]["CLK"][""]["fall"]
    assert fall[2] > 1.9 * fall[1]


# DR5: a state with the stored bit opposite to D can be the largest
@pytest.mark.parametrize("largest", ["!CLK&D&!Q", "CLK&!D&Q", "!CLK&!D&!Q", "CLK&D&Q"])
def test_largest_of_eight_states_in_both_orders(largest):
    states = [cells.state_name(state) for state in flop().states()]
    leakage = {state: 0.5e-9 + 0.01e-9 * index for index, state in enumerate(states)}
    leakage[largest] = 1.3e-9
    assert measure.largest(leakage) == (largest, 1.3e-9)
    assert measure.largest(dict(reversed(leakage.items()))) == (largest, 1.3e-9)


@pytest.mark.parametrize("leakage, state", [
    ({"!A": 1e-11, "A": 3e-11}, "A"),
    ({"!A": 3e-11, "A": 1e-11}, "!A"),
])
def test_largest_leakage_in_both_orders(leakage, state):
    assert measure.largest(leakage) == (state, leakage[state])
    assert measure.largest(dict(reversed(leakage.items()))) == (state, leakage[state])


def test_largest_of_no_state_fails():
    with pytest.raises(MeasureError, match="no leakage state"):
        measure.largest({})


# ------------------------------------------------------------------------------
# Logs of real runs
# ------------------------------------------------------------------------------

def test_inverter_log_of_a_real_run():
    figures = measure.results(inverter(), TT, (CASES / "inv_tt_025C_3v30.out").read_text())
    arc = figures["arcs"][0]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert all(0 < value < 2e-9 for line in arc[name] for value in line), name
    # delay grows with load along every row
    for line in arc["cell_rise"]:
        assert line == sorted(line)
    assert 2e-15 < figures["capacitance"]["A"]["rise"] < 6e-15
    assert figures["largest_leakage"][0] == "!A"


def test_tie_log_of_a_real_run():
    figures = measure.results(tie(), TT, (CASES / "tie_tt_025C_3v30.out").read_text())
    assert figures["arcs"] == []
    assert list(figures["leakage"]) == [""]


# ------------------------------------------------------------------------------
# Cells and corners
# ------------------------------------------------------------------------------

def test_extracted_nets_and_a_foreign_element(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt c A VGND VPWR Y\nX0 Y A VGND VGND nfet w=1 l=0.5\nX1 n1 A VPWR VPWR pfet\n"
                    "Cw0 n1 Y 1e-16\n.ends c\n")
    assert cells.extracted_nets(path, "c") == (["A", "VGND", "VPWR", "Y"], ["n1"])
    path.write_text(".subckt c A Y\nL0 A Y 1n\n.ends c\n")
    with pytest.raises(CellError, match="neither a device, a capacitor nor a resistor"):
        cells.extracted_nets(path, "c")
    with pytest.raises(CellError, match="run signoff extract"):
        cells.extracted_nets(tmp_path / "absent.spice", "c")


def test_extracted_fill_with_floating_wells(tmp_path):
    path = tmp_path / "fill.spice"
    path.write_text(".subckt f VGND VNB VPB VPWR\nCw0 VGND vnb_ 1.2e-16\nCw1 VPWR vpb_ 3.5e-17\n"
                    "Rfloat0 vnb_ 0 1e15\nRfloat1 vpb_ 0 1e15\n.ends f\n")
    assert cells.extracted_nets(path, "f") == (["VGND", "VNB", "VPB", "VPWR"], ["vnb_", "vpb_"])


@pytest.mark.parametrize("function", ["A&B", "!B", "X"])
def test_function_beyond_one_input_is_refused(function):
    with pytest.raises(CellError, match="neither a constant"):
        cells.check_function("c", "Y", function, ["A"])


def test_corners_of_the_locked_limits():
    names = [corner.name for corner in cells.read_corners()]
    assert names == ["tt_025C_3v30", "ss_100C_3v00"]


def test_garbled_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt_025C_3v30"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(CellError, match="vdd"):
        cells.read_corners(path)
    path.write_text("kind = \n")
    with pytest.raises(CellError):
        cells.read_corners(path)
    path.write_text('kind = "cells"\n')
    with pytest.raises(CellError, match="no \\[\\[corner\\]\\]"):
        cells.read_corners(path)
