# ==============================================================================
# test_review.py  cases and figures of the design review runs
# ==============================================================================

import re
from pathlib import Path

import pytest

from tuvex.study import review
from tuvex.study.review import CASES, FIGURES, Figure, ReviewError

DOC = Path(__file__).resolve().parent.parent / "doc" / "design_review.rst"


def fake_ngspice(tmp_path, output, status=0):
    """An ngspice stand-in that prints output and exits with status."""
    script = tmp_path / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{output}\nLOG\nexit {status}\n")
    script.chmod(0o755)
    return str(script)


def reviewed_sections():
    """Sections 1 and 3 of the design review."""
    text = DOC.read_text()
    start = text.index("1. Review of the plan")
    middle = text.index("2. Findings while building")
    end = text.index("3. Second review of the plan")
    after = text.index("4. Review of the sequential characterisation")
    return text[start:middle] + text[end:after]


class Recorder(review.Reader):
    """A reader that returns 1 for every value and notes the cases it reads."""

    def __init__(self):
        super().__init__({})
        self.cases = set()

    def __call__(self, case, name):
        self.cases.add(case)
        return 1.0

    def leakage(self, case):
        self.cases.add(case)
        return {state: 1.0 for state in review.STATES}


# ------------------------------------------------------------------------------
# Comparison with the quoted figure
# ------------------------------------------------------------------------------

def figure(quoted, case="tspc11_pin_d0_tt"):
    return Figure("DR14", case, "CLK pin", quoted, "fF", "c_full")


@pytest.mark.parametrize("value, same", [(2.3049, True), (2.2951, True),
                                         (2.3051, False), (2.2949, False)])
def test_quoted_figure_holds_within_its_rounding(value, same):
    line, reproduced = review.compare(figure("2.30"), value)
    assert reproduced is same
    assert line.endswith("DIFFERS") is not same


def test_about_and_whole_numbers_round_to_units():
    assert review.compare(figure("about 23"), 23.49)[1]
    assert not review.compare(figure("about 23"), 23.51)[1]
    assert "quoted about 23 fF" in review.compare(figure("about 23"), 23.0)[0]


def test_held_bit_within_ten_percent_of_the_supply():
    held = figure("held 3.0", case="tspc13k_hold_high_ss")
    assert review.compare(held, 2.7)[1]
    assert not review.compare(held, 2.69)[1]


def test_report_counts_differences_without_failing():
    lines = review.report({"tspc11_pin_d0_tt": "c_full = 2.40e-15\n"}, [figure("2.30")])
    assert lines[0].endswith("DIFFERS")
    assert lines[-1] == "review: 1 figures, 0 reproduced, 1 differ"


@pytest.mark.parametrize("log, message", [
    ("", "tspc11_pin_d0_tt: no value of c_full"),
    ("c_full = nan\n", "not a number"),
])
def test_missing_or_garbled_figure_fails_naming_the_case(log, message):
    with pytest.raises(ReviewError, match=message):
        review.report({"tspc11_pin_d0_tt": log}, [figure("2.30")])


def test_leakage_state_that_lost_its_bit_fails():
    log = "".join(f"pw_{state} = 5e-10\nq_{state} = {int(state[-1]) * 3.0}\n"
                  for state in review.STATES)
    read = review.Reader({"tgff24_leakage_ss": log.replace("q_d0c0q1 = 3.0", "q_d0c0q1 = 0.0")})
    with pytest.raises(ReviewError, match="tgff24_leakage_ss: state d0c0q1"):
        read.leakage("tgff24_leakage_ss")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_case_file_names_corner_bench_and_parameters(tmp_path):
    text = CASES["tspc11_hold_high_ss"].text(tmp_path / "corner_ss.spice")
    assert f".include {tmp_path / 'corner_ss.spice'}" in text
    assert f".include {review.DECKS / 'held.spice'}" in text
    assert ".temp 100\n.param vdd=3.0\n.param bench={hold}\n" in text
    assert ".param tstop=2m\n" in text


@pytest.mark.parametrize("output, status, message", [
    ("q_end = 1", 1, "exit status 1"),
    ("Error: could not find include file case.spice", 0, "could not find include file"),
])
def test_failing_ngspice_run_names_the_case(tmp_path, output, status, message):
    ngspice = fake_ngspice(tmp_path, output, status)
    with pytest.raises(ReviewError, match=f"case tspc11_ckq_tt: ngspice failed .*{message}"):
        review.run_case(CASES["tspc11_ckq_tt"], tmp_path / "runs", ngspice)


def test_measure_that_does_not_trigger_is_left_to_the_figures(tmp_path):
    ngspice = fake_ngspice(tmp_path, "Error: measure  t_lost  when(WHEN) : out of interval\nq_end = 3")
    text = review.run_case(CASES["tspc13k_hold_high_ss"], tmp_path / "runs", ngspice)
    assert "q_end = 3" in text
    assert (tmp_path / "runs" / "tspc13k_hold_high_ss" / "case.spice").is_file()


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(ReviewError, match="not found"):
        review.run_all([CASES["tspc11_ckq_tt"]], tmp_path, ngspice="no-such-ngspice")


def test_seeded_case_fails_when_its_seed_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(review.corners, "write", lambda corner, out: Path(out).write_text(""))
    ngspice = fake_ngspice(tmp_path, "", status=1)
    cases = [CASES["tspc11_hold_write_ss"], CASES["tspc11_op_seeded_ss"]]
    with pytest.raises(ReviewError) as error:
        review.run_all(cases, tmp_path / "runs", ngspice=ngspice)
    assert "case tspc11_hold_write_ss: ngspice failed" in str(error.value)
    assert "seed case tspc11_hold_write_ss did not run" in str(error.value)


def test_seed_nodes_from_a_hold_log():
    log = "q_end = 3.0\nv_a1 = 3.0\nv_qb = 4.8e-08\n"
    assert review.seed_nodes(log, "log") == [("xff.a1", 3.0), ("xff.qb", 4.8e-08), ("q", 3.0)]
    with pytest.raises(review.LogError, match="no storage node"):
        review.seed_nodes("q_end = 3.0\n", "log")


# ------------------------------------------------------------------------------
# Case table against the decks and the design review
# ------------------------------------------------------------------------------

def declared(path):
    names = set()
    for line in path.read_text().splitlines():
        if line.startswith(".param"):
            names.update(re.findall(r"(\w+)\s*=", line))
    return names


@pytest.mark.parametrize("name", sorted(CASES))
def test_case_parameters_are_declared_by_its_deck(name):
    case = CASES[name]
    names = declared(review.DECKS / f"{case.deck}.sp")
    if review.BENCH_FILES[case.bench]:
        names |= declared(review.DECKS / review.BENCH_FILES[case.bench])
    assert case.bench in names
    assert set(case.params) <= names


def test_every_case_is_read_by_a_figure():
    recorder = Recorder()
    for item in FIGURES:
        item.value(recorder)
        assert item.case in recorder.cases
    assert recorder.cases == set(CASES)


def test_design_review_cites_exactly_the_cases():
    cited = set(re.findall(r"``(\w+_(?:tt|ss))``", reviewed_sections()))
    assert cited == set(CASES)
