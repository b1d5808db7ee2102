# ==============================================================================
# test_alter.py  ngspice runs set by alter, and paused runs
# ==============================================================================

import re

import pytest

from tuvex.characterise import deck, search
from tuvex.characterise.cells import Cell, Corner

TT = Corner("tt_025C_3v30", "tt", 3.3, 25)
SUPPLY_PORTS = [("VGND", "I"), ("VNB", "I"), ("VPB", "I"), ("VPWR", "I")]
RC = """* rc stand-in for the inverter
.subckt tuvex__inv_1 A VGND VNB VPB VPWR Y
r1 a y 2k
c1 y vgnd 3f
.ends
"""


def cell():
    return Cell("tuvex__inv_1", [("A", "I"), *SUPPLY_PORTS, ("Y", "O")], {"Y": "!A"}, 5.8608, ["Y"])


@pytest.fixture
def session(tmp_path):
    extracted = tmp_path / "tuvex__inv_1.spice"
    extracted.write_text(RC)
    text = "\n".join(deck.netlist(cell(), TT, [], extracted) + [".end"]) + "\n"
    process = search.Session(tmp_path / "run", text)
    process.send(["set numdgt=17"])
    yield process
    process.close()


def runs():
    arc = cell().arcs[0]
    return [deck.arc_run(arc, slew, load, deck.STEP, f"a_{index}")
            for index, (slew, load) in enumerate([(0.05e-9, 1e-15), (0.15e-9, 5e-15), (0.4e-9, 15e-15)])]


PRINTS = ["print @va[pwl]", "print @cload_y[capacitance]", "print length(v(y))", "print mean(v(y))",
          "print mean(isupply)"]


def printed(text):
    """The source points, the scalars and the measures that a run printed."""
    points = re.findall(r"^@va\[pwl\] = \((.*?)\)", text, re.M | re.S)
    scalars = re.findall(r"^(@cload_y\[capacitance\]|length\(v\(y\)\)|mean\(\S+\)|a_\w+)\s*= +(\S+)",
                         text, re.M)
    return [value.split() for value in points], scalars


def test_run_set_by_alter_equals_a_run_after_reset(session):
    first, *others = runs()
    for run in others:
        session.send(deck.run_lines(cell(), TT, first) + ["destroy all"])
        reset = session.send(deck.run_lines(cell(), TT, run, reset=True) + PRINTS + ["destroy all"])
        session.send(deck.run_lines(cell(), TT, first) + ["destroy all"])
        altered = session.send(deck.run_lines(cell(), TT, run, reset=False) + PRINTS + ["destroy all"])
        assert "reset" not in altered
        points, scalars = printed(reset)
        assert len(points) == 1 and len(points[0]) == 10 and len(scalars) == 12
        assert (points, scalars) == printed(altered)
        assert len(re.findall(r"^a_\d_delay_rise\s*=", altered, re.M)) == 1


def test_alter_in_the_general_format_moves_a_point(session):
    # the hazard that the numparam format avoids: a time written with %.15g
    # parses to another double than the one that alterparam and reset give
    wave = deck.Wave((0, 1, 0), (5.650666667e-09, 8e-09), 8.333333333e-11)
    run = runs()[0]
    session.send(deck.run_lines(cell(), TT, run) + ["destroy all"])
    session.send(deck.wave_lines(cell(), {"A": wave}, run.stop) + ["reset"])
    reset = session.send(["print @va[pwl]"])
    exact = session.send(deck.alter_lines(cell(), {"A": wave}, run.stop, TT.vdd) + ["print @va[pwl]"])
    general = deck.alter_lines(cell(), {"A": wave}, run.stop, TT.vdd)[0].replace("5.650666667000000e-09",
                                                                                "5.650666667e-09")
    moved = session.send([general, "print @va[pwl]"])
    assert printed(reset)[0] == printed(exact)[0]
    assert printed(exact)[0][0][2] == "5.65066666699999929e-09"
    assert printed(moved)[0][0][2] == "5.65066666700000011e-09"


def test_paused_run_keeps_the_points_before_the_pause(session):
    run = runs()[2]
    pause = run.windows["rise"][0] + 1e-9
    tran = f"tran {deck.number(run.step)} {deck.number(run.stop + deck.OFF_GRID)} 0 {deck.number(run.step)}"
    session.send(deck.run_lines(cell(), TT, run) + ["let whole = time"])
    text = session.send([*deck.alter_lines(cell(), run.waves, run.stop, TT.vdd), f"stop when time > {deck.number(pause)}",
                         tran, "let part = time", "print length(part)"])
    assert search.PAUSED.search(text)
    count = int(float(re.search(r"^length\(part\) = (\S+)", text, re.M).group(1)))
    assert count < 700

    # the fixture's first run is the plot tran1
    check = [f"let a = tran1.whole[0,{count - 3}]", f"let b = part[0,{count - 3}]", "let gap = mean(a) - mean(b)",
             "print gap", f"let last = tran1.whole[{count - 3}] - part[{count - 3}]", "print last",
             f"let landed = part[{count - 2}]", "print landed"]
    values = dict(re.findall(r"^(\w+) = (\S+)$", session.send(check), re.M))
    assert float(values["gap"]) == 0.0 and float(values["last"]) == 0.0
    assert float(values["landed"]) == pytest.approx(pause, rel=0, abs=1e-18)

    # after the stop is deleted the run goes on to its end
    text = session.send(["delete all", "resume", "let ended = time[length(time) - 1]", "print ended"])
    assert not search.PAUSED.search(text)
    ended = float(re.search(r"^ended = (\S+)$", text, re.M).group(1))
    assert ended == pytest.approx(run.stop + deck.OFF_GRID, rel=1e-9)
