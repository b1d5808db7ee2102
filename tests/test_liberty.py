# ==============================================================================
# test_liberty.py  read-back tests of the Liberty writer
# ==============================================================================

import copy

import pytest
from liberty.parser import parse_liberty

from tuvex.characterise.cells import Corner
from tuvex.views import liberty
from tuvex.views.liberty import LibertyError

NS, PJ, FF, FJ, PW = 1e-9, 1e-12, 1e-15, 1e-15, 1e-12

CORNER = Corner("tt_025C_3v30", "tt", 3.3, 25.0)

SLEWS_NS = [0.05, 0.15, 0.4, 0.8, 1.5]
LOADS_FF = [1.0, 5.0, 15.0, 30.0, 60.0]

SUPPLIES = [["VGND", "I"], ["VNB", "I"], ["VPB", "I"], ["VPWR", "I"]]

# Table bases and steps in the units of the Liberty file. Entry (i, j) is
# base + step * (10 i + j), so every entry of every table differs.
TABLES = {
    "cell_rise":       (0.1,  0.001, NS),
    "cell_fall":       (0.2,  0.001, NS),
    "rise_transition": (0.3,  0.001, NS),
    "fall_transition": (0.4,  0.001, NS),
    "rise_power":      (0.03, 0.0001, PJ),
    "fall_power":      (0.05, 0.0001, PJ),
}


# ------------------------------------------------------------------------------
# Figures in the shape of measure.results()
# ------------------------------------------------------------------------------

def expected(name):
    base, step, _ = TABLES[name]
    return [[round(base + step * (10 * i + j), 6) for j in range(5)] for i in range(5)]


def inverter(rise_capacitance=4 * FF, fall_capacitance=3 * FF, leakage=(20 * PW, 10 * PW)):
    arc = {"related": "A", "pin": "Y", "sense": "negative_unate"}
    for name, (_, _, scale) in TABLES.items():
        arc[name] = [[value * scale for value in line] for line in expected(name)]
    states = {"!A": leakage[0], "A": leakage[1]}
    worst = max(states, key=states.get)
    return {
        "cell": "tvx_inv_1",
        "corner": CORNER.name,
        "area": 5.8608,
        "ports": [["A", "I"], *SUPPLIES, ["Y", "O"]],
        "functions": {"Y": "!A"},
        "slews": [slew * NS for slew in SLEWS_NS],
        "loads": [load * FF for load in LOADS_FF],
        "arcs": [arc],
        "capacitance": {"A": {"rise": rise_capacitance, "fall": fall_capacitance}},
        "leakage": states,
        "largest_leakage": [worst, states[worst]],
    }


def tie():
    return {
        "cell": "tvx_tie_1",
        "corner": CORNER.name,
        "area": 5.8608,
        "ports": [["HI", "O"], ["LO", "O"], *SUPPLIES],
        "functions": {"HI": "1", "LO": "0"},
        "slews": [slew * NS for slew in SLEWS_NS],
        "loads": [load * FF for load in LOADS_FF],
        "arcs": [],
        "capacitance": {},
        "leakage": {"": 5 * PW},
        "largest_leakage": ["", 5 * PW],
    }


def read_back(tmp_path, results):
    path = tmp_path / "tvx.lib"
    liberty.write(CORNER, results, path)
    return parse_liberty(path.read_text())


def cell_of(library, name):
    cells = library.get_groups("cell", name)
    assert len(cells) == 1
    return cells[0]


def arc_of(library, name="tvx_inv_1"):
    pin = cell_of(library, name).get_groups("pin", "Y")[0]
    return pin.get_groups("timing")[0], pin.get_groups("internal_power")[0]


def rows(group):
    return group.get_array("values").tolist()


@pytest.fixture
def library(tmp_path):
    return read_back(tmp_path, [inverter(), tie()])


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

def test_library_units(library):
    assert library.get("time_unit").value == "1ns"
    assert library.get("leakage_power_unit").value == "1nW"
    assert [str(value).strip('"') for value in library.get("capacitive_load_unit")] == ["1", "pf"]


def test_template_index_in_ns_and_pf(library):
    template = library.get_groups("lu_table_template", "delay_template_5x5")[0]
    assert template.get_array("index_1").tolist() == [SLEWS_NS]
    assert template.get_array("index_2").tolist() == [[0.001, 0.005, 0.015, 0.03, 0.06]]


def test_entries_convert_to_liberty_units(tmp_path):
    figures = inverter(rise_capacitance=4 * FF, leakage=(20 * PW, 10 * PW))
    figures["arcs"][0]["cell_rise"][0][0] = 0.1 * NS
    figures["arcs"][0]["rise_power"][0][0] = 30 * FJ
    library = read_back(tmp_path, [figures])
    timing, power = arc_of(library)
    cell = cell_of(library, "tvx_inv_1")
    pin = cell.get_groups("pin", "A")[0]
    assert rows(timing.get_groups("cell_rise")[0])[0][0] == 0.1
    assert pin.get("rise_capacitance") == 0.004
    assert rows(power.get_groups("rise_power")[0])[0][0] == 0.03
    assert cell.get_groups("leakage_power")[0].get("value") == 0.02
    assert cell.get("cell_leakage_power") == 0.02


def test_limits_are_the_greatest_slew_and_load(library):
    pin = cell_of(library, "tvx_inv_1").get_groups("pin", "Y")[0]
    assert library.get("default_max_transition") == 1.5
    assert cell_of(library, "tvx_inv_1").get_groups("pin", "A")[0].get("max_transition") == 1.5
    assert pin.get("max_capacitance") == 0.06


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_delay_tables_read_back_in_place(library, name):
    timing, _ = arc_of(library)
    assert timing.get_groups(name)[0].args == ["delay_template_5x5"]
    assert rows(timing.get_groups(name)[0]) == expected(name)


@pytest.mark.parametrize("name", ["rise_power", "fall_power"])
def test_power_tables_read_back_in_place(library, name):
    _, power = arc_of(library)
    assert power.get_groups(name)[0].args == ["energy_template_5x5"]
    assert rows(power.get_groups(name)[0]) == expected(name)


def test_arc_attributes(library):
    timing, power = arc_of(library)
    pin = cell_of(library, "tvx_inv_1").get_groups("pin", "Y")[0]
    assert pin.get("function").value == "!A"
    assert timing.get("related_pin").value == "A"
    assert timing.get("timing_sense") == "negative_unate"
    assert power.get("related_pin").value == "A"


# ------------------------------------------------------------------------------
# Leakage and capacitance
# ------------------------------------------------------------------------------

def test_leakage_when_strings(library):
    states = [(group.get("when"), group.get("value"))
              for group in cell_of(library, "tvx_inv_1").get_groups("leakage_power")]
    assert [(when.value, value) for when, value in states] == [("!A", 0.02), ("A", 0.01)]


def test_cell_without_inputs_has_no_when(library):
    cell = cell_of(library, "tvx_tie_1")
    groups = cell.get_groups("leakage_power")
    assert len(groups) == 1
    assert "when" not in groups[0]
    assert groups[0].get("value") == 0.005
    assert [pin.get("function").value for pin in cell.get_groups("pin")] == ["1", "0"]
    assert not any(pin.get_groups("timing") for pin in cell.get_groups("pin"))


@pytest.mark.parametrize("leakage, when", [((20 * PW, 10 * PW), "!A"), ((10 * PW, 20 * PW), "A")])
def test_cell_leakage_is_the_largest_given(tmp_path, leakage, when):
    figures = inverter(leakage=leakage)
    assert figures["largest_leakage"] == [when, 20 * PW]
    cell = cell_of(read_back(tmp_path, [figures]), "tvx_inv_1")
    assert cell.get("cell_leakage_power") == 0.02


def test_cell_leakage_follows_largest_leakage_entry(tmp_path):
    figures = inverter()
    figures["largest_leakage"] = ["!A", 30 * PW]
    cell = cell_of(read_back(tmp_path, [figures]), "tvx_inv_1")
    assert cell.get("cell_leakage_power") == 0.03


@pytest.mark.parametrize("rise, fall", [(4.0, 3.0), (3.0, 4.0)])
def test_pin_capacitance_is_the_greater_edge(tmp_path, rise, fall):
    figures = inverter(rise * FF, fall * FF)
    pin = cell_of(read_back(tmp_path, [figures]), "tvx_inv_1").get_groups("pin", "A")[0]
    assert pin.get("capacitance") == 0.004
    assert pin.get("rise_capacitance") == rise / 1000
    assert pin.get("fall_capacitance") == fall / 1000


# ------------------------------------------------------------------------------
# Bad figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", [
    "cell", "area", "ports", "functions", "slews", "loads", "arcs", "capacitance", "leakage", "largest_leakage",
])
def test_missing_key_fails(tmp_path, key):
    figures = inverter()
    del figures[key]
    with pytest.raises(LibertyError):
        liberty.write(CORNER, [figures], tmp_path / "tvx.lib")


@pytest.mark.parametrize("path", [
    pytest.param(("capacitance", "A", "fall"), id="capacitance-fall"),
    pytest.param(("functions", "Y"), id="function-Y"),
    pytest.param(("arcs", 0, "sense"), id="arc-sense"),
    pytest.param(("arcs", 0, "cell_fall"), id="arc-cell_fall"),
    pytest.param(("capacitance", "A"), id="capacitance-A"),
])
def test_missing_nested_key_fails(tmp_path, path):
    figures = inverter()
    entry = figures
    for key in path[:-1]:
        entry = entry[key]
    del entry[path[-1]]
    with pytest.raises(LibertyError):
        liberty.write(CORNER, [figures], tmp_path / "tvx.lib")


@pytest.mark.parametrize("name", [
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_power", "fall_power",
])
def test_table_with_none_entry_fails(tmp_path, name):
    figures = inverter()
    figures["arcs"][0][name][4][3] = None
    with pytest.raises(LibertyError, match="tvx_inv_1"):
        liberty.write(CORNER, [figures], tmp_path / "tvx.lib")
    assert not (tmp_path / "tvx.lib").exists()


@pytest.mark.parametrize("name", [
    "cell_rise", "fall_transition",
    "rise_power",
])
def test_empty_table_fails(tmp_path, name):
    figures = inverter()
    figures["arcs"][0][name] = []
    with pytest.raises(LibertyError, match="tvx_inv_1"):
        liberty.write(CORNER, [figures], tmp_path / "tvx.lib")


@pytest.mark.parametrize("cut", ["row", "column"])
def test_short_table_fails(tmp_path, cut):
    figures = inverter()
    table = figures["arcs"][0]["cell_rise"]
    if cut == "row":
        table.pop()
    else:
        table[2].pop()
    with pytest.raises(LibertyError, match="tvx_inv_1"):
        liberty.write(CORNER, [figures], tmp_path / "tvx.lib")


@pytest.mark.parametrize("axis", ["slews", "loads"])
def test_falling_grid_fails(tmp_path, axis):
    figures = inverter()
    figures[axis] = figures[axis][::-1]
    with pytest.raises(LibertyError):
        liberty.write(CORNER, [figures], tmp_path / "tvx.lib")


def test_cells_on_different_grids_fail(tmp_path):
    other = tie()
    other["loads"] = [load * 2 for load in other["loads"]]
    with pytest.raises(LibertyError, match="grid differs"):
        liberty.write(CORNER, [inverter(), other], tmp_path / "tvx.lib")


def test_input_without_capacitance_fails(tmp_path):
    figures = inverter()
    figures["capacitance"] = {"B": {"rise": 4 * FF, "fall": 3 * FF}}
    with pytest.raises(LibertyError, match="input A has no capacitance"):
        liberty.write(CORNER, [figures], tmp_path / "tvx.lib")


def test_no_leakage_state_fails(tmp_path):
    figures = inverter()
    figures["leakage"] = {}
    with pytest.raises(LibertyError, match="no leakage state"):
        liberty.write(CORNER, [figures], tmp_path / "tvx.lib")


def test_no_cell_fails(tmp_path):
    with pytest.raises(LibertyError, match="no cell to write"):
        liberty.write(CORNER, [], tmp_path / "tvx.lib")


def test_figures_are_left_unchanged(tmp_path):
    figures = inverter()
    before = copy.deepcopy(figures)
    read_back(tmp_path, [figures])
    assert figures == before


# ------------------------------------------------------------------------------
# Flip-flop
# ------------------------------------------------------------------------------

CONSTRAINT_SLEWS_NS = [0.05, 0.4, 1.5]


def constraint_table(base):
    """Entry (i, j) is base + 0.01 i + 0.001 j ns: rows D slew, columns clock slew."""
    return [[round(base + 0.01 * i + 0.001 * j, 6) for j in range(3)] for i in range(3)]


def flop():
    figures = inverter()
    arc = figures["arcs"][0]
    arc.update({"related": "CLK", "pin": "Q", "sense": "non_unate", "kind": "rising_edge"})
    states = {}
    for index, state in enumerate(["!CLK&!D&!Q", "!CLK&!D&Q", "!CLK&D&!Q", "!CLK&D&Q",
                                   "CLK&!D&!Q", "CLK&!D&Q", "CLK&D&!Q", "CLK&D&Q"]):
        states[state] = (50 + index) * PW
    states["!CLK&D&!Q"] = 130 * PW
    figures.update({
        "cell": "tvx_dff_1",
        "ports": [["CLK", "I"], ["D", "I"], ["Q", "O"], *SUPPLIES],
        "functions": {"Q": "IQ"},
        "capacitance": {"CLK": {"rise": 2.3 * FF, "fall": 2.4 * FF}, "D": {"rise": 2.1 * FF, "fall": 2.0 * FF}},
        "leakage": states,
        "largest_leakage": ["!CLK&D&!Q", 130 * PW],
        "flop": {"clock": "CLK", "data": "D", "state": "IQ"},
        "pin_power": {
            "CLK": {"": {"rise": [(70 + i) * FJ for i in range(5)], "fall": [(100 + i) * FJ for i in range(5)]}},
            "D": {"!CLK": {"rise": [(80 + i) * FJ for i in range(5)], "fall": [(110 + i) * FJ for i in range(5)]},
                  "CLK": {"rise": [(7 + i) * FJ for i in range(5)], "fall": [(20 + i) * FJ for i in range(5)]}},
        },
        "constraints": {
            "slews": [slew * NS for slew in CONSTRAINT_SLEWS_NS],
            "setup_rising": {"rise": [[value * NS for value in line] for line in constraint_table(0.1)],
                             "fall": [[value * NS for value in line] for line in constraint_table(0.3)]},
            "hold_rising": {"rise": [[value * NS for value in line] for line in constraint_table(-0.2)],
                            "fall": [[value * NS for value in line] for line in constraint_table(-0.5)]},
            "min_pulse_width": {"rise": [0.3 * NS, 0.67 * NS, 2.5 * NS], "fall": [0.57 * NS, 0.69 * NS, 2.51 * NS]},
        },
    })
    return figures


def word(value):
    """An attribute or argument without its quotes."""
    return str(getattr(value, "value", value))


def pin_of(library, name):
    return cell_of(library, "tvx_dff_1").get_groups("pin", name)[0]


def timing_of(pin, kind):
    found = [group for group in pin.get_groups("timing") if word(group["timing_type"]) == kind]
    assert len(found) == 1
    return found[0]


def test_flop_has_an_ff_group_and_a_clock(tmp_path):
    library = read_back(tmp_path, [flop(), inverter()])
    cell = cell_of(library, "tvx_dff_1")
    ff = cell.get_groups("ff")[0]
    assert [word(name) for name in ff.args] == ["IQ", "IQN"]
    assert (word(ff["clocked_on"]), word(ff["next_state"])) == ("CLK", "D")
    assert word(pin_of(library, "CLK")["clock"]) == "true"
    assert word(pin_of(library, "Q")["function"]) == "IQ"
    arc = timing_of(pin_of(library, "Q"), "rising_edge")
    assert (word(arc["related_pin"]), word(arc["timing_sense"])) == ("CLK", "non_unate")
    assert rows(arc.get_groups("cell_rise")[0]) == expected("cell_rise")


@pytest.mark.parametrize("kind, edge, base", [("setup_rising", "rise", 0.1), ("setup_rising", "fall", 0.3),
                                              ("hold_rising", "rise", -0.2), ("hold_rising", "fall", -0.5)])
def test_constraint_tables_read_back_in_place(tmp_path, kind, edge, base):
    library = read_back(tmp_path, [flop()])
    timing = timing_of(pin_of(library, "D"), kind)
    assert word(timing["related_pin"]) == "CLK"
    table = timing.get_groups(f"{edge}_constraint")[0]
    assert rows(table) == constraint_table(base)
    template = library.get_groups("lu_table_template", word(table.args[0]))[0]
    assert [word(template["variable_1"]), word(template["variable_2"])] == \
        ["constrained_pin_transition", "related_pin_transition"]
    assert template.get_array("index_1").tolist() == [CONSTRAINT_SLEWS_NS]


def test_pulse_widths_by_clock_slew(tmp_path):
    library = read_back(tmp_path, [flop()])
    timing = timing_of(pin_of(library, "CLK"), "min_pulse_width")
    assert rows(timing.get_groups("rise_constraint")[0]) == [[0.3, 0.67, 2.5]]
    assert rows(timing.get_groups("fall_constraint")[0]) == [[0.57, 0.69, 2.51]]


def test_input_energy_by_when(tmp_path):
    library = read_back(tmp_path, [flop()])
    clock = pin_of(library, "CLK").get_groups("internal_power")
    assert len(clock) == 1 and not clock[0].get_attributes("when")
    assert rows(clock[0].get_groups("fall_power")[0]) == [[0.1, 0.101, 0.102, 0.103, 0.104]]
    data = {word(group["when"]): group for group in pin_of(library, "D").get_groups("internal_power")}
    assert sorted(data) == ["!CLK", "CLK"]
    assert rows(data["CLK"].get_groups("rise_power")[0]) == [[0.007, 0.008, 0.009, 0.01, 0.011]]


def test_flop_leakage_is_the_largest_of_eight(tmp_path):
    library = read_back(tmp_path, [flop()])
    cell = cell_of(library, "tvx_dff_1")
    assert cell["cell_leakage_power"] == pytest.approx(0.13)
    assert len(cell.get_groups("leakage_power")) == 8


@pytest.mark.parametrize("path", [
    ("constraints",), ("pin_power",), ("constraints", "hold_rising"), ("constraints", "min_pulse_width", "fall"),
    ("pin_power", "D"), ("pin_power", "CLK", "", "rise"),
])
def test_flop_missing_figure_fails(tmp_path, path):
    figures = flop()
    group = figures
    for key in path[:-1]:
        group = group[key]
    del group[path[-1]]
    with pytest.raises(LibertyError):
        liberty.write(CORNER, [figures], tmp_path / "tvx.lib")


@pytest.mark.parametrize("change", ["short row", "short table", "none entry", "falling slews", "short energy"])
def test_flop_garbled_figure_fails(tmp_path, change):
    figures = flop()
    constraints = figures["constraints"]
    if change == "short row":
        constraints["setup_rising"]["rise"][1] = constraints["setup_rising"]["rise"][1][:2]
    elif change == "short table":
        constraints["hold_rising"]["fall"] = constraints["hold_rising"]["fall"][:2]
    elif change == "none entry":
        constraints["min_pulse_width"]["rise"][2] = None
    elif change == "falling slews":
        constraints["slews"] = list(reversed(constraints["slews"]))
    else:
        figures["pin_power"]["D"]["CLK"]["fall"] = figures["pin_power"]["D"]["CLK"]["fall"][:4]
    with pytest.raises(LibertyError):
        liberty.write(CORNER, [figures], tmp_path / "tvx.lib")

