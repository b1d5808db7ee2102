# ==============================================================================
# test_spicelog.py  figures read from ngspice logs
# ==============================================================================

import pytest

from tuvex.spice import spicelog
from tuvex.spice.spicelog import LogError


def test_values_of_meas_and_print_lines():
    text = "tq_rise             =  5.94e-10 targ=  3.5e-08 trig=  3.5e-08\nc_pin = 2.346\n"
    assert spicelog.values(text, ["tq_rise", "c_pin"], "log") == {"tq_rise": 5.94e-10, "c_pin": 2.346}


@pytest.mark.parametrize("text, message", [
    (" meas tran tq_rise trig v(clk) val=1.65 rise=4 targ v(q) failed!\n", "no value"),
    ("tq_rise = nan\n", "not a number"),
    ("tq_rise = 5.9e-10\ntq_rise = 6.1e-10\n", "printed 2 times"),
])
def test_values_refuse_a_missing_garbled_or_repeated_figure(text, message):
    with pytest.raises(LogError, match=message):
        spicelog.values(text, ["tq_rise"], "log")


def test_read_of_a_missing_log_fails(tmp_path):
    with pytest.raises(LogError, match="missing"):
        spicelog.read(tmp_path / "absent.out", ["tq_rise"])
    (tmp_path / "run.out").write_text("tq_rise = 5.9e-10\n")
    assert spicelog.read(tmp_path / "run.out", ["tq_rise"]) == {"tq_rise": 5.9e-10}
