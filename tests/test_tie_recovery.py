# ==============================================================================
# test_tie_recovery.py  tie cell bench against its hand figure
# ==============================================================================

from pathlib import Path

import pytest

from tuvex.spice.spicelog import LogError, values
from tuvex.study import tie_recovery

CASES = Path(__file__).parent / "cases" / "tie"
CORNERS = ["tt_025C_3v30", "ss_100C_3v00"]


def log(corner):
    return CASES / f"startup_{corner}.out"


def figures(corner):
    return values(log(corner).read_text(), tie_recovery.INPUTS, corner)


# ------------------------------------------------------------------------------
# Bench against hand figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_wrong_state_recovery_matches_the_hand_figure(corner):
    measured, hand = tie_recovery.compare(log(corner))
    assert tie_recovery.agrees(measured, hand)
    assert not tie_recovery.agrees(2 * measured, hand)
    assert not tie_recovery.agrees(measured / 2, hand)


def test_hand_figure_follows_the_nfet_leakage():
    base = figures("tt_025C_3v30")
    leakier = dict(base, lo_pa=2 * base["lo_pa"], lo_on_pa=2 * base["lo_on_pa"])
    assert tie_recovery.recovery_us(leakier) < tie_recovery.recovery_us(base)


@pytest.mark.parametrize("factor, expected", [(1.39, True), (1.41, False),
                                              (1 / 1.39, True), (1 / 1.41, False)])
def test_agreement_just_inside_and_past_each_limit(factor, expected):
    assert tie_recovery.agrees(100.0 * factor, 100.0) is expected


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    ({"lo_pa": 0.0}, "not positive"),
    ({"cross_ff": -0.3}, "not positive"),
    ({"lo_on_pa": 1.0}, "with 0.1 V of drive"),
    ({"hi_pa": 5.0, "hi_on_pa": 30.0}, "the pfet leaks"),
])
def test_hand_figure_refuses_unphysical_inputs(changes, message):
    with pytest.raises(tie_recovery.HandError, match=message):
        tie_recovery.recovery_us(dict(figures("tt_025C_3v30"), **changes))


def test_missing_or_garbled_log_fails(tmp_path):
    text = log("tt_025C_3v30").read_text()
    missing = tmp_path / "missing.out"
    missing.write_text(text.replace("cross_ff =", "cross ="))
    garbled = tmp_path / "garbled.out"
    garbled.write_text(text.replace("hi_ff = 1.2259271957e+00", "hi_ff = nan"))
    for path, message in [(missing, "no value of cross_ff"), (garbled, "not a number"),
                          (tmp_path / "absent.out", "missing")]:
        with pytest.raises(LogError, match=message):
            tie_recovery.compare(path)
        assert tie_recovery.main([str(path)]) == 1


def test_cli_fails_on_a_disagreeing_bench(tmp_path, capsys):
    text = log("ss_100C_3v00").read_text()
    doubled = tmp_path / "doubled.out"
    doubled.write_text(text.replace("recovery_us = 1.3338734713e+01", "recovery_us = 2.6677469426e+01"))
    assert tie_recovery.main([str(log("ss_100C_3v00"))]) == 0
    assert tie_recovery.main([str(doubled)]) == 1
    assert "DIFFERS" in capsys.readouterr().out
