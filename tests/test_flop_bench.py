# ==============================================================================
# test_flop_bench.py  flip-flop bench decks and figures
# ==============================================================================

import subprocess

import pytest

from tuvex.spice.spicelog import LogError
from tuvex.study import flop

CELL = "tuvex__dff_tg_1"
VDD  = 3.3

# storage nets of the transmission-gate flip-flop with the bit at 1 and the
# clock high, as its schematic holds them
HELD_ONE = {"q": 1, "s1": 1, "s2": 0, "sf": 1, "m1": 0, "m2": 1, "mf": 0}


# ------------------------------------------------------------------------------
# Synthetic logs
# ------------------------------------------------------------------------------

def log(values, done=True):
    lines = [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines + (["bench done"] if done else [])) + "\n"


def static_values(data, rise=8e-15, fall=7e-15, supply=60e-15):
    return {"clk_rise": -rise, "clk_fall": fall, "q_start": data * VDD, "q_end": data * VDD,
            "cycle_vpwr": -supply, "cycle_vpb": -1e-16}


def toggle_values(rise=0.6e-9, fall=0.62e-9):
    return {"clk_to_q_rise": rise, "clk_to_q_fall": fall, "clk_charge_rise": -8e-15, "clk_charge_fall": -8.2e-15,
            "q_before_rise": 0.0, "q_after_rise": VDD, "q_before_fall": VDD, "q_after_fall": 0.0,
            "cycles_vpwr": -300e-15, "cycles_vpb": -2e-16}


def state_values(state, power=50e-12):
    return {"power": power, **{f"level_{net}": level * VDD for net, level in flop.expected(CELL, state).items()}}


def logs(powers=None, static=None, toggle=None):
    powers = powers or {}
    found = {flop.state_label(state): log(state_values(state, powers.get(state, 50e-12))) for state in flop.STATES}
    for data in (0, 1):
        found[f"static_d{data}"] = log((static or {}).get(data, static_values(data)))
    found["toggle"] = log(toggle or toggle_values())
    return found


# ------------------------------------------------------------------------------
# States
# ------------------------------------------------------------------------------

def test_stored_one_with_the_clock_high():
    assert flop.expected(CELL, (0, 1, 1)) == HELD_ONE


def test_master_follows_d_while_the_clock_is_low():
    levels = flop.expected(CELL, (0, 0, 1))
    assert (levels["q"], levels["s1"], levels["m2"], levels["m1"]) == (1, 1, 0, 1)


def test_cell_without_storage_nets_fails():
    with pytest.raises(flop.BenchError, match="no storage nets"):
        flop.expected("tuvex__inv_1", (0, 0, 0))


@pytest.mark.parametrize("fraction, passes", [(0.099, True), (0.101, False)])
def test_level_just_inside_and_past_the_band(fraction, passes):
    if passes:
        flop.check_level("q", fraction * VDD, 0, VDD)
        flop.check_level("q", (1 - fraction) * VDD, 1, VDD)
    else:
        with pytest.raises(flop.BenchError, match="not within 10%"):
            flop.check_level("q", fraction * VDD, 0, VDD)
        with pytest.raises(flop.BenchError, match="not within 10%"):
            flop.check_level("q", (1 - fraction) * VDD, 1, VDD)


@pytest.mark.parametrize("worst", [flop.STATES[0], flop.STATES[-1], (1, 0, 0)])
def test_largest_of_eight_states_in_either_order(worst):
    figures = flop.figures(CELL, logs(powers={worst: 0.9e-9}), VDD)
    assert figures["leakage_nw"] == pytest.approx(0.9)
    assert figures[f"leakage_{flop.state_label(worst)}_nw"] == pytest.approx(0.9)


@pytest.mark.parametrize("state, net", [((1, 0, 0), "q"), ((0, 0, 1), "m2")])
def test_state_whose_net_disagrees_fails(state, net):
    """Q holding the wrong bit, and a master that holds the old bit with the clock low."""
    found = logs()
    values = state_values(state)
    values[f"level_{net}"] = (1 - flop.expected(CELL, state)[net]) * VDD
    found[flop.state_label(state)] = log(values)
    with pytest.raises(flop.BenchError, match=f"state {flop.state_label(state)}: {net} is"):
        flop.figures(CELL, found, VDD)


# ------------------------------------------------------------------------------
# CLK to Q, pin capacitance and energy
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(0.60e-9, 0.64e-9), (0.64e-9, 0.60e-9)])
def test_clk_to_q_is_the_larger_edge_in_either_order(rise, fall):
    figures = flop.figures(CELL, logs(toggle=toggle_values(rise, fall)), VDD)
    assert figures["clk_to_q_ns"] == pytest.approx(0.64)
    assert (figures["clk_to_q_rise_ns"], figures["clk_to_q_fall_ns"]) == pytest.approx((rise * 1e9, fall * 1e9))


@pytest.mark.parametrize("low, high", [(8e-15, 9e-15), (9e-15, 8e-15)])
def test_pin_capacitance_is_the_larger_d_in_either_order(low, high):
    static = {0: static_values(0, rise=low, fall=low), 1: static_values(1, rise=high, fall=high)}
    figures = flop.figures(CELL, logs(static=static), VDD)
    assert figures["clk_cap_ff"] == pytest.approx(9e-15 / VDD * 1e15)


def test_pin_capacitance_is_the_mean_of_both_edges():
    static = {data: static_values(data, rise=8e-15, fall=6e-15) for data in (0, 1)}
    figures = flop.figures(CELL, logs(static=static), VDD)
    assert figures["clk_cap_ff"] == pytest.approx(7e-15 / VDD * 1e15)


def test_energy_takes_the_clock_charge_of_the_rise_only():
    """A driver on VDD pays for the rising edge and gets nothing back on the
    fall, so the falling edge's charge must not enter, in either sign."""
    static = {0: static_values(0, rise=8e-15, fall=6e-15, supply=60e-15),
              1: static_values(1, rise=8e-15, fall=6e-15, supply=62e-15)}
    powers = {state: 0.0 for state in flop.STATES}
    figures = flop.figures(CELL, logs(powers=powers, static=static), VDD)
    assert figures["clk_energy_d0_fj"] == pytest.approx(VDD * (60.1e-15 + 8e-15) * 1e15)
    assert figures["clk_energy_d1_fj"] == pytest.approx(VDD * (62.1e-15 + 8e-15) * 1e15)
    assert figures["clk_energy_fj"] == pytest.approx(VDD * (61.1e-15 + 8e-15) * 1e15)


def test_energy_removes_the_leakage_of_the_states_it_passes():
    powers = {state: 0.0 for state in flop.STATES}
    powers[(0, 1, 0)] = 2e-6
    powers[(0, 0, 0)] = 4e-6
    without = flop.figures(CELL, logs(powers={state: 0.0 for state in flop.STATES}), VDD)
    found = flop.figures(CELL, logs(powers=powers), VDD)
    assert without["clk_energy_d0_fj"] - found["clk_energy_d0_fj"] == pytest.approx(3e-6 * 10e-9 * 1e15)
    assert found["clk_energy_d1_fj"] == pytest.approx(without["clk_energy_d1_fj"])


def test_active_energy_is_per_cycle_with_both_rises():
    powers = {state: 0.0 for state in flop.STATES}
    figures = flop.figures(CELL, logs(powers=powers), VDD)
    assert figures["clk_energy_active_fj"] == pytest.approx(VDD * (300.2e-15 + 16.2e-15) / 2 * 1e15)


def test_clock_that_returns_charge_on_its_rise_fails():
    static = {0: {**static_values(0), "clk_rise": 8e-15, "clk_fall": -7e-15}, 1: static_values(1)}
    with pytest.raises(flop.BenchError, match="the rise must draw"):
        flop.figures(CELL, logs(static=static), VDD)


def test_q_that_moves_with_d_static_fails():
    static = {0: {**static_values(0), "q_end": 0.5 * VDD}, 1: static_values(1)}
    with pytest.raises(flop.BenchError, match="Q at end"):
        flop.figures(CELL, logs(static=static), VDD)


def test_q_that_does_not_toggle_fails():
    toggle = {**toggle_values(), "q_after_rise": 0.0}
    with pytest.raises(flop.BenchError, match="Q after its rise"):
        flop.figures(CELL, logs(toggle=toggle), VDD)


def test_negative_clk_to_q_fails():
    with pytest.raises(flop.BenchError, match="CLK to Q of the Q fall"):
        flop.figures(CELL, logs(toggle=toggle_values(fall=-0.1e-9)), VDD)


# ------------------------------------------------------------------------------
# Missing and garbled logs
# ------------------------------------------------------------------------------

def test_missing_value_fails():
    found = logs()
    values = static_values(1)
    del values["cycle_vpb"]
    found["static_d1"] = log(values)
    with pytest.raises(LogError, match="no value of cycle_vpb"):
        flop.figures(CELL, found, VDD)


def test_garbled_value_fails():
    found = logs()
    found["toggle"] = found["toggle"].replace("clk_to_q_rise = 6e-10", "clk_to_q_rise = failed")
    with pytest.raises(LogError, match="clk_to_q_rise reads 'failed'"):
        flop.figures(CELL, found, VDD)


def test_missing_state_log_fails():
    found = logs()
    del found["d0c1q1"]
    with pytest.raises(KeyError):
        flop.figures(CELL, found, VDD)


@pytest.mark.parametrize("text, status, message", [
    ("power = 1e-11\nbench done\n", 1, "exited 1"),
    ("power = 1e-11\n", 0, "before the end"),
    ("Error: no such vector level_q\nbench done\n", 0, "no such vector"),
    ("doAnalyses: TRAN:  Timestep too small\nbench done\n", 0, "Timestep too small"),
])
def test_broken_ngspice_run_fails(text, status, message):
    with pytest.raises(flop.BenchError, match=message):
        flop.check_log(text, "probe.log", status)


def test_ngspice_run_that_stops_early_fails(tmp_path):
    deck = "* probe\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(flop.BenchError, match="before the end"):
        flop.simulate(tmp_path, "probe", deck)


def test_main_without_a_netlist_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    status = flop.main([CELL, "--header", str(header), "--netlist", str(tmp_path / "absent.spice"),
                        "--dir", str(tmp_path), "--vdd", "3.3"])
    assert status == 1
    assert "absent.spice: missing" in capsys.readouterr().err


def test_main_without_its_variables_stops(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    result = subprocess.run(["python3", "-m", "tuvex.study.flop", CELL], capture_output=True, text=True)
    assert result.returncode == 2 and "SIGNOFF_ variable is not set" in result.stderr


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(flop.BenchError, match="nokit_025C_3v30: not a corner"):
        flop.local_header("nokit_025C_3v30", tmp_path)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_lines(text):
    return [line.split() for line in text.splitlines() if line.strip()]


def test_state_deck_holds_an_operating_point_written_by_a_transient():
    text = flop.state_deck(CELL, "header.spice", "cell.spice", VDD, (1, 0, 0))
    words = deck_lines(text)
    commands = [line[0].lower() for line in words]
    assert ".op" not in commands
    assert commands.index("tran") < commands.index("op")
    seeded = [line[1].split("=")[0] for line in words if line[0] == "alterparam" and line[1].startswith("seed_")]
    assert sorted(seeded) == sorted(f"seed_{net}" for net in HELD_ONE)
    assert [line for line in words if line[0] == ".nodeset"]


def test_toggle_deck_moves_d_at_mid_cycle():
    text = flop.toggle_deck(CELL, "header.spice", "cell.spice", VDD)
    source = next(line for line in deck_lines(text) if line[0] == "vd")
    assert source[3] == "pulse(0" and float(source[5]) == pytest.approx(flop.FIRST_EDGE + flop.PERIOD / 2)
    assert "rise=1" in next(line for line in text.splitlines() if "clk_to_q_fall" in line)


def test_static_deck_holds_d():
    text = flop.static_deck(CELL, "header.spice", "cell.spice", VDD, 1)
    assert ["vd", "d", "0", "3.3"] in deck_lines(text)
