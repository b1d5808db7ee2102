# ==============================================================================
# test_sizing.py  figures read from the sizing decks' logs
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from tuvex.spice.spicelog import LogError
from tuvex.study import sizing
from tuvex.study.sizing import SizingError

CASES = Path(__file__).parent / "cases" / "sizing"


# ------------------------------------------------------------------------------
# Leakage states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("powers", [{"pw_d0c0q0": 1e-10, "pw_d1c1q1": 3e-10},
                                    {"pw_d1c1q1": 3e-10, "pw_d0c0q0": 1e-10}])
def test_worst_state_in_both_orders(powers):
    assert sizing.worst_state(powers) == ("d1c1q1", 3e-10)


def test_worst_state_of_nothing_fails():
    with pytest.raises(SizingError):
        sizing.worst_state({})


def test_state_check_just_past_the_tolerance():
    outputs = {f"q_{state}": int(state[-1]) * 3.0 for state in sizing.STATES}
    outputs["q_d0c1q1"] = 2.7
    sizing.check_states(outputs, 3.0, "log")
    outputs["q_d0c1q1"] = 2.69
    with pytest.raises(SizingError, match="d0c1q1"):
        sizing.check_states(outputs, 3.0, "log")


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_figures_of_a_run_folder():
    rows = {name: value for name, value, _ in sizing.figures(CASES)}
    assert rows["clk_to_q_ns tt"] == pytest.approx(0.606)
    assert rows["clk_cap_ff tt"] == pytest.approx(2.346)
    assert rows["leakage_nw ss"] == pytest.approx(0.88)
    assert rows["clk_energy_fj tt"] == pytest.approx(202.7)


def test_missing_log_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "run")
    (tmp_path / "run" / "pin_ac.out").unlink()
    with pytest.raises(LogError, match="missing"):
        sizing.figures(tmp_path / "run")


def test_leakage_state_that_lost_its_bit_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "run")
    log = tmp_path / "run" / "leak_ss.out"
    log.write_text(log.read_text().replace("q_d1c0q1            =  3.000000e+00",
                                           "q_d1c0q1            =  0.000000e+00"))
    with pytest.raises(SizingError, match="d1c0q1"):
        sizing.figures(tmp_path / "run")


def test_cli_exits_nonzero_on_a_bad_folder(tmp_path, capsys):
    assert sizing.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
