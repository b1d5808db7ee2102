# ==============================================================================
# test_hold.py  hold bench deck and figures
# ==============================================================================

import pytest

from tuvex.characterise.cells import FLOPS
from tuvex.study import hold
from tuvex.study.flop import STATES, expected

VDD = 3.0
TG  = "tuvex__dff_tg_1"


def test_committed_deck_is_rebuilt():
    assert hold.DECK.read_text() == hold.deck()


def test_deck_holds_every_flop_in_every_state():
    text = hold.deck()
    for cell in FLOPS:
        for state in STATES:
            name = hold.instance(cell, state)
            assert f"vp_{name} p_{name} 0 {{vdd}}" in text
            assert f"x{name} " in text
    assert "method=gear" in text


# ------------------------------------------------------------------------------
# Synthetic wrdata files
# ------------------------------------------------------------------------------

def end_values(vdd=VDD):
    """Every vector at its rail and 0.5 nA drawn from every supply."""
    values = {hold.SUPPLY: vdd}
    for cell in FLOPS:
        for state in STATES:
            for net, level in expected(cell, state).items():
                values[hold.probe(cell, state, net)] = level * vdd
            values[hold.supply_current(cell, state)] = -0.5e-9
    return values


def write(path, values, end=hold.END, rows=None):
    names = list(values)
    lines = [" ".join(["time", *names])]
    for time in rows or (0.0, end):
        lines.append(" ".join(f"{value:.9e}" for value in [time, *values.values()]))
    path.write_text("\n".join(lines) + "\n")
    return path


def storage_net(cell, state):
    return next(net for net in expected(cell, state) if net != "q")


def test_nets_at_their_rails_read_zero(tmp_path):
    found = hold.figures(write(tmp_path / "hold.txt", end_values()))
    for cell in FLOPS:
        name = hold.short(cell)
        assert found[f"{name}_level_pct"] == pytest.approx(0, abs=1e-9)
        assert found[f"{name}_power_nw"] == pytest.approx(1.5)


@pytest.mark.parametrize("share", [0.099, 0.101])
def test_level_reads_the_drift_in_percent(tmp_path, share):
    state = (1, 0, 0)
    net = storage_net(TG, state)
    values = end_values()
    level = expected(TG, state)[net]
    values[hold.probe(TG, state, net)] = level * VDD + (-1 if level else 1) * share * VDD
    found = hold.figures(write(tmp_path / "hold.txt", values))
    assert found["tg_level_pct"] == pytest.approx(share * 100)
    assert found["tg_d1c0q0_level_pct"] == pytest.approx(share * 100)


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_level_takes_the_furthest_state(tmp_path, first, second):
    values = end_values()
    for state, share in (((0, 1, 1), first), ((1, 1, 0), second)):
        net = storage_net(TG, state)
        values[hold.probe(TG, state, net)] = abs(expected(TG, state)[net] * VDD - share * VDD)
    found = hold.figures(write(tmp_path / "hold.txt", values))
    assert found["tg_level_pct"] == pytest.approx(5)


@pytest.mark.parametrize("first, second", [(0.1, 0.4), (0.4, 0.1)])
def test_level_takes_the_furthest_net(tmp_path, first, second):
    state = (0, 0, 1)
    values = end_values()
    nets = [net for net in expected(TG, state) if net != "q"][:2]
    for net, volts in zip(nets, (first, second)):
        values[hold.probe(TG, state, net)] = abs(expected(TG, state)[net] * VDD - volts)
    found = hold.figures(write(tmp_path / "hold.txt", values))
    assert found["tg_d0c0q1_level_pct"] == pytest.approx(0.4 / VDD * 100)


def test_q_counts_as_a_net(tmp_path):
    state = (0, 1, 1)
    values = end_values()
    values[hold.probe(TG, state, "q")] = 0.8 * VDD
    found = hold.figures(write(tmp_path / "hold.txt", values))
    assert found["tg_level_pct"] == pytest.approx(20)


@pytest.mark.parametrize("first, second", [(-0.2e-9, -0.9e-9), (-0.9e-9, -0.2e-9)])
def test_power_takes_the_largest_state(tmp_path, first, second):
    values = end_values()
    values[hold.supply_current(TG, (0, 0, 0))] = first
    values[hold.supply_current(TG, (1, 1, 1))] = second
    found = hold.figures(write(tmp_path / "hold.txt", values))
    assert found["tg_power_nw"] == pytest.approx(0.9 * VDD)


def test_power_of_a_returned_current_is_negative(tmp_path):
    values = end_values()
    for state in STATES:
        values[hold.supply_current(TG, state)] = 0.1e-9
    found = hold.figures(write(tmp_path / "hold.txt", values))
    assert found["tg_power_nw"] == pytest.approx(-0.1 * VDD)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("end, passes", [(hold.END * 0.998, False), (hold.END * 0.9995, True),
                                         (hold.END * 1.0005, True), (hold.END * 1.002, False)])
def test_transient_must_end_at_the_hold_time(tmp_path, end, passes):
    path = write(tmp_path / "hold.txt", end_values(), end=end)
    if passes:
        hold.figures(path)
    else:
        with pytest.raises(hold.HoldError, match="ends at"):
            hold.figures(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(hold.HoldError, match="missing"):
        hold.figures(tmp_path / "hold.txt")


def test_missing_column_fails(tmp_path):
    values = end_values()
    del values[hold.probe(TG, (0, 0, 0), "m1")]
    with pytest.raises(hold.HoldError, match="no column"):
        hold.figures(write(tmp_path / "hold.txt", values))


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path / "hold.txt", end_values())
    lines = path.read_text().splitlines()
    words = lines[-1].split()
    words[3] = "nan"
    path.write_text("\n".join(lines[:-1] + [" ".join(words)]) + "\n")
    with pytest.raises(hold.HoldError, match="not a number"):
        hold.figures(path)


def test_truncated_row_fails(tmp_path):
    path = write(tmp_path / "hold.txt", end_values())
    text = path.read_text()
    path.write_text(text[:len(text) - 40] + "\n")
    with pytest.raises(hold.HoldError):
        hold.figures(path)


def test_dead_supply_fails(tmp_path):
    values = end_values()
    values[hold.SUPPLY] = 0.0
    with pytest.raises(hold.HoldError, match="supply"):
        hold.figures(write(tmp_path / "hold.txt", values))


def test_main_prints_figures_and_fails_without_data(tmp_path, capsys, monkeypatch):
    write(tmp_path / "hold.txt", end_values())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hold.main([]) == 0
    assert "tg_level_pct = " in capsys.readouterr().out

    monkeypatch.delenv("SIGNOFF_DIR")
    assert hold.main([]) == 1
    assert hold.main([str(tmp_path / "absent.txt")]) == 1
