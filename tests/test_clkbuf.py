# ==============================================================================
# test_clkbuf.py  clock buffer skew bench and its Liberty tables
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from tuvex.characterise import cells
from tuvex.spice import corners
from tuvex.study import skew

ROOT      = Path(__file__).resolve().parent.parent
CASES     = Path(__file__).parent / "cases" / "clkbuf"
CELL      = "tuvex__clkbuf_1"
BENCH     = ROOT / "benches" / "clkbuf" / "skew.sp"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
CORNERS   = cells.read_corners()

# A 0.1 ns rail-to-rail ramp is 0.06 ns from 20 to 80 %, and the bench loads
# X with 20 fF.
SLEW_NS = 0.06
LOAD_PF = 0.020

# Bench and tables use the same models, netlist, ramp and thresholds, so only
# the time step and the interpolation between grid entries separate them. On
# the cell as drawn the delays agree within 0.05 % and rise minus fall within
# 0.3 ps at both corners. Doubled or halved delays read 100 % or 50 % off.
#
# Rise and fall differ by under 1 % at both corners, so a swap of cell_rise
# and cell_fall passes the delay bound. The signed skew catches it, because
# the swap moves it by twice the skew (5.5 ps at tt, 6.3 ps at ss). The
# absolute skew does not change under a swap.
DELAY_BOUND   = 0.01
SKEW_BOUND_PS = 2.0


def built(path, hint):
    if not path.is_file():
        pytest.fail(f"{path} is missing, {hint}")
    return path.read_text()


def liberty_path(corner):
    return ROOT / "build" / "lib" / f"tuvex__{corner.name}.lib"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, rise, fall", [
    ("rise_slower", 100.0, 90.0),
    ("fall_slower", 90.0, 100.0),
])
def test_delays_and_skew_in_either_order(case, rise, fall):
    found = skew.figures(CASES / f"{case}.txt")
    assert found["rise_ps"] == pytest.approx(rise, abs=1e-6)
    assert found["fall_ps"] == pytest.approx(fall, abs=1e-6)
    assert found["skew_ps"] == pytest.approx(10.0, abs=1e-6)


def test_skew_is_absolute():
    assert skew.skew(110e-12, 100e-12) == pytest.approx(10e-12)
    assert skew.skew(100e-12, 110e-12) == pytest.approx(10e-12)


def trapezoid(times, rise, fall, ramp, supply):
    """Low, a ramp starting at rise, high, a ramp starting at fall, low."""
    return [supply * max(0.0, min(1.0, (time - rise) / ramp, (fall + ramp - time) / ramp)) for time in times]


def columns(output_rise, output_fall):
    """Input edges at 0.5 and 2.5 ns, output edges starting where given, 0.1 ns ramps at 3.3 V."""
    times = [index * 1e-12 for index in range(6001)]
    return {"time": times,
            skew.SUPPLY: [3.3] * len(times),
            skew.INPUT: trapezoid(times, 0.5e-9, 2.5e-9, 0.1e-9, 3.3),
            skew.OUTPUT: trapezoid(times, output_rise, output_fall, 0.1e-9, 3.3)}


# The input crosses half the supply at 0.55 and 2.55 ns, the output 0.05 ns
# after each of its edges starts.
@pytest.mark.parametrize("output_rise, output_fall, passes", [
    (2.4985e-9, 3.5e-9, True),
    (2.5005e-9, 3.5e-9, False),
    (0.5005e-9, 2.5005e-9, True),
    (0.5005e-9, 2.4995e-9, False),
    (0.4995e-9, 2.5005e-9, False),
])
def test_output_edge_just_inside_and_past_its_input_phase(output_rise, output_fall, passes):
    if passes:
        skew.delays(columns(output_rise, output_fall), "probe")
    else:
        with pytest.raises(skew.SkewError, match="rises at|falls at|crosses"):
            skew.delays(columns(output_rise, output_fall), "probe")


@pytest.mark.parametrize("case, message", [
    ("no_fall", "v\\(x\\) crosses 50% of the supply on a fall 0 times"),
    ("stuck_low", "v\\(x\\) crosses 50% of the supply on a rise 0 times"),
    ("glitch", "v\\(x\\) crosses 50% of the supply on a rise 2 times"),
    ("inverted", "outside the input's high phase"),
    ("dead_supply", "v\\(vpwr\\) falls to 0 V"),
    ("garbled", ":5: v\\(x\\) reads 'nan', not a number"),
    ("short_row", ":9: 3 fields, not 4"),
    ("no_output", "no column v\\(x\\)"),
    ("backwards", ":4: time 5e-10 s does not follow"),
    ("empty", "empty"),
    ("absent", "missing"),
])
def test_missing_crossing_or_bad_file_fails(case, message, capsys):
    path = CASES / f"{case}.txt"
    with pytest.raises(skew.SkewError, match=message):
        skew.figures(path)
    assert skew.main([str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_unparsed_number_fails(tmp_path):
    path = tmp_path / "clkbuf.txt"
    path.write_text((CASES / "rise_slower.txt").read_text().replace("6.000000000e-10", "6.0e-10e", 1))
    with pytest.raises(skew.SkewError, match=":4: time reads '6.0e-10e'"):
        skew.figures(path)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def test_post_script_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "rise_slower.txt", tmp_path / skew.DATA)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert skew.main([]) == 0
    assert capsys.readouterr().out.splitlines() == ["rise_ps = 100.000", "fall_ps = 90.000", "skew_ps = 10.000"]


def test_post_script_without_a_file_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert skew.main([]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert skew.main([]) == 1


def test_post_script_exits_non_zero_without_figures():
    result = subprocess.run(["python3", "-m", "tuvex.study.skew", str(CASES / "no_fall.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "crosses 50% of the supply on a fall 0 times" in result.stderr


# ------------------------------------------------------------------------------
# Bench on the extracted netlist
# ------------------------------------------------------------------------------

def deck(corner):
    """The bench deck with the corner's models, supply and temperature after its title."""
    lines = BENCH.read_text().splitlines()
    header = [*corners.section(corner.process, corners.library()),
              ".option seed=1",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}",
              f".include {EXTRACTED}"]
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    built(EXTRACTED, f"run signoff extract signoff/tuvex.toml {CELL}")
    found = {}
    for corner in CORNERS:
        directory = tmp_path_factory.mktemp(corner.name)
        (directory / "skew.sp").write_text(deck(corner))
        log = directory / "skew.log"
        with open(log, "w") as out:
            status = subprocess.run(["ngspice", "-b", "skew.sp"], cwd=directory, stdout=out,
                                    stderr=subprocess.STDOUT).returncode
        assert status == 0, f"ngspice exited {status}, see {log}"
        figures = skew.figures(directory / skew.DATA)
        found[corner.name] = {"rise": figures["rise_ps"] * 1e-12, "fall": figures["fall_ps"] * 1e-12}
        print(f"\nbench at {corner.name}, libs.tech/combined: rise {figures['rise_ps']:.2f} ps, "
              f"fall {figures['fall_ps']:.2f} ps, skew {figures['skew_ps']:.2f} ps")
    return found


# ------------------------------------------------------------------------------
# Liberty tables
# ------------------------------------------------------------------------------

def axis(table, library, name):
    """A table's index, or its template's."""
    source = table
    if table.get(name) is None:
        templates = library.get_groups("lu_table_template", table.args[0])
        if len(templates) != 1:
            pytest.fail(f"{table.group_name} has no {name} and no template {table.args[0]}")
        source = templates[0]
    return source.get_array(name)[0]


def bracket(values, value, name):
    """Lower entry and weight of the upper entry, inside the index only."""
    if not values[0] <= value <= values[-1]:
        pytest.fail(f"{name} {value:g} lies outside {values[0]:g} to {values[-1]:g}")
    lower = min(int(numpy.searchsorted(values, value, side="right")) - 1, len(values) - 2)
    return lower, (value - values[lower]) / (values[lower + 1] - values[lower])


def interpolate(slews, loads, values, slew, load):
    row, across = bracket(slews, slew, "input slew")
    column, down = bracket(loads, load, "load")
    top = values[row, column] * (1 - down) + values[row, column + 1] * down
    bottom = values[row + 1, column] * (1 - down) + values[row + 1, column + 1] * down
    return top * (1 - across) + bottom * across


def table_delays(text, source):
    """cell_rise and cell_fall of A to X at the bench's point, in s."""
    library = parse_liberty(text)
    time = str(library.get("time_unit")).strip('"')
    load = str(library.get("capacitive_load_unit")).replace(" ", "").lower()
    if time != "1ns" or load != '[1,"pf"]':
        pytest.fail(f"{source}: time unit {time} and load unit {load}, not 1ns and 1 pf")

    found = library.get_groups("cell", CELL)
    if len(found) != 1:
        pytest.fail(f"{source} has {len(found)} groups of {CELL}, run make lib")
    arcs = [timing for pin in found[0].get_groups("pin", "X") for timing in pin.get_groups("timing")
            if str(timing.get("related_pin")).strip('"') == "A"]
    if len(arcs) != 1:
        pytest.fail(f"{source}: {CELL} has {len(arcs)} arcs from A to X")

    delays = {}
    for edge in ("rise", "fall"):
        tables = arcs[0].get_groups(f"cell_{edge}")
        if len(tables) != 1:
            pytest.fail(f"{source}: A to X has {len(tables)} cell_{edge} tables")
        slews = axis(tables[0], library, "index_1")
        loads = axis(tables[0], library, "index_2")
        delays[edge] = interpolate(slews, loads, tables[0].get_array("values"), SLEW_NS, LOAD_PF) * 1e-9
    return delays


def compare(bench, table):
    """Failure lines of delays and signed skew outside their bounds."""
    failures = []
    for edge in ("rise", "fall"):
        error = bench[edge] / table[edge] - 1
        if abs(error) > DELAY_BOUND:
            failures.append(f"{edge} delay {bench[edge] * 1e12:.2f} ps against {table[edge] * 1e12:.2f} ps "
                            f"in the table, {error:+.2%}")
    bench_skew = (bench["rise"] - bench["fall"]) * 1e12
    table_skew = (table["rise"] - table["fall"]) * 1e12
    if abs(bench_skew - table_skew) > SKEW_BOUND_PS:
        failures.append(f"rise minus fall {bench_skew:+.2f} ps against {table_skew:+.2f} ps in the table")
    return failures


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_bench_matches_liberty(bench, corner):
    path = liberty_path(corner)
    table = table_delays(built(path, "run make lib"), path)
    print(f"\nLiberty at {corner.name}, slew {SLEW_NS} ns, load {LOAD_PF} pF: "
          f"cell_rise {table['rise'] * 1e12:.2f} ps, cell_fall {table['fall'] * 1e12:.2f} ps, "
          f"rise minus fall {(table['rise'] - table['fall']) * 1e12:+.2f} ps")
    failures = compare(bench[corner.name], table)
    assert not failures, f"{path}: " + "; ".join(failures)


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

def doctored(table, case):
    if case == "delays doubled":
        return {edge: 2 * value for edge, value in table.items()}
    if case == "delays halved":
        return {edge: value / 2 for edge, value in table.items()}
    if case == "rise and fall swapped":
        return {"rise": table["fall"], "fall": table["rise"]}
    raise ValueError(case)


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
@pytest.mark.parametrize("case", ["delays doubled", "delays halved", "rise and fall swapped"])
def test_bounds_catch_a_doctored_table(bench, corner, case):
    figures = bench[corner.name]
    assert not compare(figures, figures)
    assert compare(figures, doctored(figures, case))


@pytest.mark.parametrize("rise, fall, failures", [
    (1.0099, 1.0099, 0),
    (1.0101, 1.0101, 2),
    (0.9901, 0.9901, 0),
    (0.9899, 0.9899, 2),
])
def test_delay_bound_just_inside_and_past(rise, fall, failures):
    table = {"rise": 300e-12, "fall": 300e-12}
    assert len(compare({"rise": rise * 300e-12, "fall": fall * 300e-12}, table)) == failures


@pytest.mark.parametrize("shift_ps, failures", [(1.99, 0), (2.01, 1), (-1.99, 0), (-2.01, 1)])
def test_skew_bound_just_inside_and_past(shift_ps, failures):
    table = {"rise": 303e-12, "fall": 300e-12}
    bench = {"rise": table["rise"] + shift_ps / 2 * 1e-12, "fall": table["fall"] - shift_ps / 2 * 1e-12}
    assert len(compare(bench, table)) == failures


# ------------------------------------------------------------------------------
# Liberty reading
# ------------------------------------------------------------------------------

# Each table is slew + 10 * load in ns, which bilinear interpolation reads exactly.
LIBRARY = """library ("probe") {
  time_unit : "%s";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_template_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("%s");
    index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");
  }
  cell ("%s") {
    pin ("X") {
      direction : output;
      timing () {
        %s
      }
    }
  }
}
"""
SLEWS = "0.05, 0.15, 0.4, 0.8, 1.5"
ROWS  = ", ".join('"' + ", ".join(f"{slew + 10 * load:g}" for load in (0.001, 0.005, 0.015, 0.03, 0.06)) + '"'
                  for slew in (0.05, 0.15, 0.4, 0.8, 1.5))
ARC   = 'related_pin : "A";\ntiming_sense : positive_unate;\n' + "".join(
    f'{group} ("delay_template_5x5") {{ values ({ROWS}); }}\n' for group in ("cell_rise", "cell_fall"))


def test_table_point_is_interpolated_in_seconds():
    delays = table_delays(LIBRARY % ("1ns", SLEWS, CELL, ARC), "probe.lib")
    for edge in ("rise", "fall"):
        assert delays[edge] == pytest.approx((SLEW_NS + 10 * LOAD_PF) * 1e-9, rel=1e-9)


@pytest.mark.parametrize("unit, slews, cell, arc, message", [
    ("1ps", SLEWS, CELL, ARC, "time unit 1ps"),
    ("1ns", SLEWS, "tuvex__buf_1", ARC, "0 groups of tuvex__clkbuf_1, run make lib"),
    ("1ns", SLEWS, CELL, ARC.replace('"A"', '"B"'), "0 arcs from A to X"),
    ("1ns", SLEWS, CELL, ARC.replace("cell_fall", "fall_transition"), "0 cell_fall tables"),
    ("1ns", "0.08, 0.15, 0.4, 0.8, 1.5", CELL, ARC, "input slew 0.06 lies outside 0.08 to 1.5"),
])
def test_liberty_without_the_point_fails(unit, slews, cell, arc, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        table_delays(LIBRARY % (unit, slews, cell, arc), "probe.lib")


def test_liberty_in_other_load_units_fails():
    text = (LIBRARY % ("1ns", SLEWS, CELL, ARC)).replace('"pf"', '"ff"')
    with pytest.raises(pytest.fail.Exception, match='load unit \\[1,"ff"\\]'):
        table_delays(text, "probe.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run make lib"):
        built(tmp_path / "tuvex__tt_025C_3v30.lib", "run make lib")
