# ==============================================================================
# test_verilog.py  tests of the cell Verilog writer
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tuvex.views import verilog
from tuvex.views.verilog import VerilogError, main, model, read, read_table

CASES   = Path(__file__).resolve().parent / "cases" / "verilog"
LIBRARY = CASES / "cells.lib"

INVERTER_TIMING = """      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
"""
INVERTER_FALL_ROW = '"0.1311, 0.1321, 0.1331, 0.1341, 0.1351"'


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def edited(tmp_path, old, new):
    """A copy of the test library with one text replaced."""
    text = LIBRARY.read_text()
    assert old in text
    path = tmp_path / "cells.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def model_of(path, cell="tuvex__inv_1"):
    return model(read(path), cell)


def inverter_timing(text):
    """The inverter's timing group, as written in the test library."""
    start = text.index(INVERTER_TIMING)
    end = text.index("\n      }\n", start) + len("\n      }\n")
    return text[start:end]


# ------------------------------------------------------------------------------
# Good cells
# ------------------------------------------------------------------------------

def test_inverter_matches_expected():
    assert model_of(LIBRARY) == (CASES / "inv.v").read_text()


def test_inverter_takes_middle_entries_rise_then_fall():
    text = model_of(LIBRARY)
    assert "        (A => Y) = (0.233, 0.133);\n" in text
    assert "        // input slew 0.4 ns and load 15 fF, the middle of the tables\n" in text


def test_table_rows_follow_input_slew():
    library = read(LIBRARY)
    timing = library.get_groups("cell", "tuvex__inv_1")[0].get_groups("pin", "Y")[0].get_groups("timing")[0]
    slews, loads, rows = read_table(library, timing.get_groups("cell_rise")[0], "inv")
    assert slews == [0.05, 0.15, 0.4, 0.8, 1.5]
    assert loads == [0.001, 0.005, 0.015, 0.03, 0.06]
    assert rows[1][3] == 0.2241
    assert rows[3][1] == 0.2421


def test_buffer_uses_own_table_index():
    text = model_of(LIBRARY, "tuvex__buf_1")
    assert "    buf (X, A);\n" in text
    assert "(A => X) = (0.433, 0.333);" in text
    assert "// input slew 0.5 ns and load 15 fF" in text


def test_tie_cell_has_constants_and_no_specify():
    text = model_of(LIBRARY, "tuvex__tie_1")
    body = text.split("module tuvex__tie_1 (\n")[1]
    assert body.startswith("    output HI,\n    output LO,\n    inout  VPWR,\n    inout  VGND,\n"
                           "    inout  VPB,\n    inout  VNB\n);\n"
                           "    assign HI = 1'b1;\n    assign LO = 1'b0;\nendmodule\n")
    assert "specify" not in text


def test_tap_cell_has_its_own_supplies_only():
    text = model_of(LIBRARY, "tuvex__tap_1")
    assert "module tuvex__tap_1 (\n    inout VPWR,\n    inout VGND\n);\nendmodule\n" in text
    assert text.splitlines()[2] == "// tuvex__tap_1.v  supply pins only, no logic"


def test_model_begins_with_generator_and_banner():
    lines = model_of(LIBRARY).splitlines()
    assert lines[0] == verilog.HEADER
    assert lines[1] == lines[3] == "// " + "=" * 77
    assert lines[2] == "// tuvex__inv_1.v  functional model, tvx_cases delays"
    assert lines[5:7] == ["`timescale 1ns / 1ps", "`celldefine"]
    assert lines[-1] == "`endcelldefine"


# ------------------------------------------------------------------------------
# Units and rounding
# ------------------------------------------------------------------------------

def test_femtofarad_load_unit(tmp_path):
    path = edited(tmp_path, 'capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");')
    assert "// input slew 0.4 ns and load 0.015 fF" in model_of(path)


def test_unquoted_time_unit(tmp_path):
    path = edited(tmp_path, 'time_unit : "1ns";', "time_unit : 1ns;")
    assert "(A => Y) = (0.233, 0.133);" in model_of(path)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1us";', "time unit 1us is not handled"),
    ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (one, "pf");', "capacitive load unit"),
    ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "nf");', "capacitive load unit"),
    ('  time_unit : "1ns";\n', "", "0 time_unit attributes"),
])
def test_unknown_units_fail(tmp_path, old, new, message):
    with pytest.raises(VerilogError, match=message):
        model_of(edited(tmp_path, old, new))


def test_picosecond_time_unit_scales_delays(tmp_path):
    path = edited(tmp_path, 'time_unit : "1ns";', 'time_unit : "1ps";')
    with pytest.raises(VerilogError, match="tuvex__inv_1 arc A-Y cell_rise: middle entry 0.2331 gives "
                                           "a delay of 0.000 ns"):
        model_of(path)


@pytest.mark.parametrize("entry, written", [("0.00051", "0.001"), ("0.0015", "0.002")])
def test_least_delay_rounds_to_one_picosecond(tmp_path, entry, written):
    path = edited(tmp_path, "0.1331", entry)
    assert f"(A => Y) = (0.233, {written});" in model_of(path)


@pytest.mark.parametrize("entry", ["0.00049", "0", "-0.02"])
def test_delay_under_half_a_picosecond_fails(tmp_path, entry):
    path = edited(tmp_path, "0.1331", entry)
    with pytest.raises(VerilogError, match=f"tuvex__inv_1 arc A-Y cell_fall: middle entry {float(entry)}"):
        model_of(path)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_cell_fails():
    with pytest.raises(VerilogError, match="tuvex__nand2_1: no such cell"):
        model_of(LIBRARY, "tuvex__nand2_1")


def test_second_cell_of_one_name_fails(tmp_path):
    path = edited(tmp_path, 'cell ("tuvex__buf_1")', 'cell ("tuvex__inv_1")')
    with pytest.raises(VerilogError, match="tuvex__inv_1: defined 2 times"):
        model_of(path)


@pytest.mark.parametrize("old, new", [
    ('  cell ("tuvex__tap_1") {', '  cell ("tuvex__tap_1") {{'),
    ("    pg_pin (\"VGND\") {", "    pg_pin (\"VGND\" {"),
    ("}\n", ""),
    ('library ("tvx_cases") {', "garbage here"),
])
def test_garbled_file_fails(tmp_path, old, new):
    path = edited(tmp_path, old, new)
    with pytest.raises(VerilogError, match="is not a readable Liberty file"):
        read(path)


def test_garbled_file_fails_from_command_line(tmp_path, capsys):
    path = edited(tmp_path, "}\n", "")
    out = tmp_path / "models"
    assert main(["--lib", str(path), "--out", str(out), "tuvex__inv_1"]) == 1
    message = capsys.readouterr().err
    assert message.startswith("tuvex.views.verilog: ")
    assert "not a readable Liberty file" in message and "tuvex__inv_1" in message
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    with pytest.raises(VerilogError, match="cannot read"):
        read(tmp_path / "none.lib")


def test_second_library_fails(tmp_path):
    path = tmp_path / "two.lib"
    path.write_text(LIBRARY.read_text() + 'library ("other") {\n}\n')
    with pytest.raises(VerilogError, match="is not a readable Liberty file"):
        read(path)


@pytest.mark.parametrize("function", ["A'", "!A&A", "B", "!B", "~A", "(!A)"])
def test_unsupported_function_fails(tmp_path, function):
    path = edited(tmp_path, 'function : "!A";', f'function : "{function}";')
    with pytest.raises(VerilogError, match="tuvex__inv_1: function .* of Y cannot be written"):
        model_of(path)


def test_output_without_function_fails(tmp_path):
    path = edited(tmp_path, '      function : "!A";\n', "")
    with pytest.raises(VerilogError, match="tuvex__inv_1: output Y has no function"):
        model_of(path)


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_timing_without_table_fails(tmp_path, table):
    text = LIBRARY.read_text()
    timing = inverter_timing(text)
    start = timing.index(f"        {table} (")
    end = timing.index("\n        }\n", start) + len("\n        }\n")
    path = edited(tmp_path, timing, timing[:start] + timing[end:])
    with pytest.raises(VerilogError, match=f"tuvex__inv_1 arc A-Y: 0 {table} tables"):
        model_of(path)


def test_second_rise_table_fails(tmp_path):
    timing = inverter_timing(LIBRARY.read_text())
    start = timing.index("        cell_rise (")
    end = timing.index("\n        }\n", start) + len("\n        }\n")
    path = edited(tmp_path, timing, timing[:end] + timing[start:end] + timing[end:])
    with pytest.raises(VerilogError, match="2 cell_rise tables"):
        model_of(path)


@pytest.mark.parametrize("old, new, message", [
    (f"{INVERTER_FALL_ROW},\n", "", "values 4 rows"),
    (f"{INVERTER_FALL_ROW},\n", f"{INVERTER_FALL_ROW},\n{INVERTER_FALL_ROW},\n", "values 6 rows"),
    ("0.1351", "", "not a list of numbers"),
    ("0.1351", "0.1351, 0.1361", "not 5 by 5"),
    ("0.1341, 0.1351", "0.1341", "not 5 by 5"),
    ("0.1331", "x", "not a list of numbers"),
    ("0.1331", "nan", "not a list of numbers"),
    ("0.1351", "inf", "not a list of numbers"),
    (INVERTER_FALL_ROW, INVERTER_FALL_ROW.strip('"'), "not a quoted list"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(VerilogError, match=f"tuvex__inv_1 arc A-Y cell_fall.*{message}"):
        model_of(path)


@pytest.mark.parametrize("old, new, message", [
    ('index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");', 'index_2 ("0.001, 0.005, 0.015, 0.03");',
     "index 5 by 4"),
    ('index_1 ("0.05, 0.15, 0.4, 0.8, 1.5");', 'index_1 ("0.05, 0.15, 0.4, 0.8, 1.5, 2");',
     "index 6 by 5"),
    ('    index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");\n', "", "0 index_2 attributes"),
    ('lu_table_template ("delay_template_5x5")', 'lu_table_template ("other")', "0 templates"),
])
def test_garbled_template_fails(tmp_path, old, new, message):
    with pytest.raises(VerilogError, match=f"tuvex__inv_1 arc A-Y cell_rise.*{message}"):
        model_of(edited(tmp_path, old, new))


def test_tables_of_different_middle_point_fail(tmp_path):
    path = edited(tmp_path, '          index_1 ("0.06, 0.16, 0.5, 0.9, 1.6");\n', "")
    with pytest.raises(VerilogError, match="tuvex__buf_1: delay tables of the cell differ"):
        model_of(path, "tuvex__buf_1")


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : combinational;", "timing_type : rising_edge;", "timing type rising_edge"),
    ('related_pin : "A";', 'related_pin : "B";', "arc B-Y: Y follows A, not B"),
    ('related_pin : "A";', "", "0 related_pin attributes"),
])
def test_unsupported_timing_fails(tmp_path, old, new, message):
    with pytest.raises(VerilogError, match=f"tuvex__inv_1.*{message}"):
        model_of(edited(tmp_path, old, new))


def test_follower_without_timing_fails(tmp_path):
    path = edited(tmp_path, inverter_timing(LIBRARY.read_text()), "")
    with pytest.raises(VerilogError, match="tuvex__inv_1: Y follows A but has no timing arc"):
        model_of(path)


def test_second_timing_group_fails(tmp_path):
    timing = inverter_timing(LIBRARY.read_text())
    with pytest.raises(VerilogError, match="tuvex__inv_1: second timing group A-Y"):
        model_of(edited(tmp_path, timing, timing + timing))


def test_timing_on_constant_fails(tmp_path):
    timing = inverter_timing(LIBRARY.read_text())
    path = edited(tmp_path, '      function : "0";\n', '      function : "0";\n' + timing)
    with pytest.raises(VerilogError, match="tuvex__tie_1 arc A-LO: LO follows a constant"):
        model_of(path, "tuvex__tie_1")


def test_inout_signal_fails(tmp_path):
    path = edited(tmp_path, "direction : input;", "direction : inout;")
    with pytest.raises(VerilogError, match="tuvex__inv_1: pin A has direction inout"):
        model_of(path)


def test_unknown_supply_fails(tmp_path):
    path = edited(tmp_path, 'pg_pin ("VNB")', 'pg_pin ("KAPWR")')
    with pytest.raises(VerilogError, match="tuvex__inv_1: supply pin KAPWR"):
        model_of(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_writes_every_named_cell(tmp_path):
    out = tmp_path / "models"
    assert main(["--lib", str(LIBRARY), "--out", str(out), "tuvex__inv_1", "tuvex__tie_1"]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["tuvex__inv_1.v", "tuvex__tie_1.v"]
    assert (out / "tuvex__inv_1.v").read_text() == (CASES / "inv.v").read_text()


def test_command_with_missing_cell_writes_nothing(tmp_path, capsys):
    out = tmp_path / "models"
    assert main(["--lib", str(LIBRARY), "--out", str(out), "tuvex__inv_1", "tuvex__nand2_1"]) == 1
    assert capsys.readouterr().err == "tuvex.views.verilog: tuvex__nand2_1: no such cell in the Liberty file\n"
    assert not out.exists()


def test_command_runs_as_module(tmp_path):
    out = tmp_path / "models"
    run = subprocess.run([sys.executable, "-m", "tuvex.views.verilog", "--lib", str(LIBRARY),
                          "--out", str(out), "tuvex__tap_1"], capture_output=True, text=True,
                         cwd=Path(__file__).resolve().parents[1])
    assert run.returncode == 0, run.stderr
    assert (out / "tuvex__tap_1.v").is_file()


# ------------------------------------------------------------------------------
# Compiles
# ------------------------------------------------------------------------------

def test_inverter_model_compiles(tmp_path):
    path = tmp_path / "tuvex__inv_1.v"
    path.write_text(model_of(LIBRARY))
    if shutil.which("iverilog"):
        command = ["iverilog", "-gspecify", "-o", str(tmp_path / "inv.vvp"), str(path)]
    elif shutil.which("yosys"):
        command = ["yosys", "-q", "-p", f"read_verilog {path}"]
    else:
        pytest.fail("neither iverilog nor yosys is on PATH")
    run = subprocess.run(command, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
