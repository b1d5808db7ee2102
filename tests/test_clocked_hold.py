# ==============================================================================
# test_clocked_hold.py  clocked re-simulation of the Liberty hold
# ==============================================================================

from pathlib import Path

import pytest

from tuvex.study import clocked_hold
from tuvex.study.clocked_hold import BenchError, Entry

CASES = Path(__file__).parent / "cases"
LIB   = CASES / "verilog" / "flop.lib"
LOGS  = CASES / "clocked_hold"
CELL  = "tuvex__dff_tg_1"
VDD   = 3.3


def near(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def entry(edge="rise", value=-0.155e-9):
    return Entry(edge, value, 0.4e-9, 0.4e-9)


# ------------------------------------------------------------------------------
# Liberty entries
# ------------------------------------------------------------------------------

def test_middle_entries_of_both_d_edges():
    # the case's clock axis (0.06, 0.5, 1.6 ns) differs from its D axis, so a swap shows
    found = clocked_hold.hold_entries(LIB, CELL)
    assert found["rise"] == Entry("rise", near(0.0648e-9), near(0.4e-9), near(0.5e-9))
    assert found["fall"] == Entry("fall", near(-0.0376e-9), near(0.4e-9), near(0.5e-9))
    assert found["rise"].bit == 0 and found["fall"].bit == 1


def test_bound_is_five_percent_of_the_entry_plus_the_step():
    assert entry(value=-0.155e-9).bound == near(12.75e-12)
    assert entry(value=0.26e-9).bound == near(18e-12)


@pytest.mark.parametrize("old, new, message", [
    ('cell ("tuvex__dff_tg_1")', 'cell ("tuvex__dff_other_1")', "0 cells tuvex__dff_tg_1"),
    ("timing_type : hold_rising;", "timing_type : removal_rising;", "0 hold_rising groups"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time unit 1ps"),
    ('"-0.0774, -0.0376, 0.0527"', '"-0.0774, x, 0.0527"', "not a list of numbers"),
    ('"-0.0774, -0.0376, 0.0527"', '"-0.0774, -0.0376"', "not 3 by 3"),
])
def test_garbled_library_fails(tmp_path, old, new, message):
    text = LIB.read_text()
    assert old in text
    path = tmp_path / "flop.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(BenchError, match=message):
        clocked_hold.hold_entries(path, CELL)


def test_missing_library_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        clocked_hold.hold_entries(tmp_path / "none.lib", CELL)


# ------------------------------------------------------------------------------
# Trial deck
# ------------------------------------------------------------------------------

def test_history_stores_the_other_bit_before_d_moves():
    clock, data, reference = clocked_hold.schedule(entry(), -0.155e-9)
    assert clock[0] == (0, 1, 0, 1) and clock[1] == (1e-9, 3e-9, 8e-9)
    assert data[0] == (1, 0, 1) and data[1] == (near(4e-9), near(7.845e-9))
    assert reference[0] == (1, 0) and reference[1] == (near(4e-9),)
    assert reference[2] == near(0.05e-9 / 0.6) and data[2] == near(0.4e-9 / 0.6)


def test_d_falling_stores_a_one():
    _, data, reference = clocked_hold.schedule(entry("fall"), 0.1e-9)
    assert data[0] == (0, 1, 0) and reference[0] == (0, 1)


def test_slow_ramps_that_overlap_the_history_fail():
    with pytest.raises(BenchError, match="before the first clock pulse has ended"):
        clocked_hold.schedule(Entry("rise", 0.0, 1.5e-9, 0.4e-9), 0.0)
    with pytest.raises(BenchError, match="starts before time zero"):
        clocked_hold.schedule(Entry("rise", 0.0, 0.4e-9, 1.5e-9), 0.0)
    with pytest.raises(BenchError, match="D: edges at"):
        clocked_hold.schedule(entry(), -3.5e-9)


def test_deck_has_the_tested_and_the_reference_flop_on_one_clock():
    text = clocked_hold.trial_deck(CELL, "header.spice", "cell.spice", VDD, entry(), -0.155e-9)
    assert "xdut clk d_dut q_dut vgnd vnb vpb vpwr tuvex__dff_tg_1" in text
    assert "xref clk d_ref q_ref vgnd vnb vpb vpwr tuvex__dff_tg_1" in text
    assert text.count("vclk ") == 1
    assert "targ v(q_dut) val=1.65 td=7e-09 fall=1" in text
    assert "v(q_dut)=0 " in text and "v(xref.s1)=0" in text
    assert ".op" not in text.split()


# ------------------------------------------------------------------------------
# Judging a trial
# ------------------------------------------------------------------------------

def found(delay=740e-12, reference=680e-12, end=0.0, before=VDD):
    return {"before_dut": before, "before_ref": before, "delay_dut": delay, "delay_ref": reference,
            "end_dut": end, "end_ref": 0.0}


def test_real_trial_that_works():
    values = clocked_hold.log_values((LOGS / "c2mos_rise_works.out").read_text(), "case")
    assert values["delay_dut"] == near(7.481455e-10)
    assert clocked_hold.judge(values, 0, VDD, "case").works


def test_real_trial_pushed_out_past_ten_percent():
    values = clocked_hold.log_values((LOGS / "c2mos_rise_pushed_out.out").read_text(), "case")
    assert values["delay_dut"] == near(7.521027e-10) and values["delay_ref"] == near(6.809152e-10)
    assert not clocked_hold.judge(values, 0, VDD, "case").works


@pytest.mark.parametrize("ratio, works", [(1.099, True), (1.101, False)])
def test_push_out_limit(ratio, works):
    assert clocked_hold.judge(found(delay=ratio * 680e-12), 0, VDD, "case").works == works


@pytest.mark.parametrize("end, works", [(0.329, True), (0.331, False)])
def test_q_must_end_within_ten_percent(end, works):
    assert clocked_hold.judge(found(end=end), 0, VDD, "case").works == works


def test_q_that_never_moves_fails():
    assert not clocked_hold.judge(found(delay=None, end=VDD), 0, VDD, "case").works


def test_history_that_did_not_store_the_other_bit_fails():
    with pytest.raises(BenchError, match="did not store 1"):
        clocked_hold.judge(found(before=0.4), 0, VDD, "case")


def test_reference_that_did_not_store_fails():
    values = found()
    values["end_ref"] = VDD
    with pytest.raises(BenchError, match="reference flip-flop did not store 0"):
        clocked_hold.judge(values, 0, VDD, "case")


@pytest.mark.parametrize("old, new, message", [
    ("bench done\n", "", "stopped before the end"),
    ("end_ref             =  4.525762e-07", "", "no single value of end_ref"),
    ("end_ref             =  4.525762e-07", "end_ref             =  nan", "no single value of end_ref"),
    ("No. of Data Rows : 6045", "doAnalyses: TRAN:  Timestep too small; time = 1e-09", "Timestep too small"),
    ("delay_ref           =", "delay_dut           =", "no single value of delay_dut"),
])
def test_garbled_log_fails(old, new, message):
    text = (LOGS / "c2mos_rise_pushed_out.out").read_text()
    assert old in text
    with pytest.raises(BenchError, match=message):
        clocked_hold.log_values(text.replace(old, new), "case")


def test_failed_measure_of_the_tested_delay_reads_none():
    text = (LOGS / "c2mos_rise_pushed_out.out").read_text()
    line = next(line for line in text.splitlines() if line.startswith("delay_dut"))
    failed = " meas tran delay_dut trig v(clk) val=1.65 td=7e-09 rise=1 targ v(q_dut) val=1.65 td=7e-09 fall=1 failed!"
    assert clocked_hold.log_values(text.replace(line, failed), "case")["delay_dut"] is None
    with pytest.raises(BenchError, match="no single value of delay_ref"):
        clocked_hold.log_values(text.replace("delay_ref ", "delay_other "), "case")


# ------------------------------------------------------------------------------
# Search and figures
# ------------------------------------------------------------------------------

def from_on(edge):
    tried = []

    def works(offset):
        tried.append(round(offset * 1e12))
        return offset >= edge - 1e-15
    return works, tried


def test_start_that_works_steps_down_to_the_last_that_works():
    works, tried = from_on(-0.17e-9)
    assert clocked_hold.boundary(works, -0.155e-9) == near(-0.17e-9)
    assert tried == [-155, -160, -165, -170, -175]


def test_start_that_fails_steps_up_to_the_first_that_works():
    works, tried = from_on(-0.14e-9)
    assert clocked_hold.boundary(works, -0.155e-9) == near(-0.14e-9)
    assert tried == [-155, -150, -145, -140]


def test_no_turn_within_the_count_fails():
    works, _ = from_on(0.0)
    with pytest.raises(BenchError, match="does not turn within 20 steps"):
        clocked_hold.boundary(works, -0.155e-9)
    works, tried = from_on(-0.155e-9 + 20 * 5e-12)
    assert clocked_hold.boundary(works, -0.155e-9) == near(-0.055e-9)
    assert len(tried) == 21


@pytest.mark.parametrize("works_from, over", [(-0.1426e-9, False), (-0.1422e-9, True),
                                              (-0.1674e-9, False), (-0.1678e-9, True)])
def test_error_just_inside_and_past_the_bound_either_side(works_from, over):
    figures = clocked_hold.figures(entry(value=-0.155e-9), works_from)
    assert (figures["hold_rise_error_pct"] > 100) == over
    assert figures["hold_rise_liberty_ns"] == near(-0.155)
    assert figures["hold_rise_bound_ns"] == near(0.01275)


def test_main_without_its_inputs_fails(tmp_path, capsys):
    status = clocked_hold.main([CELL, "--header", str(tmp_path / "none.spice"), "--netlist",
                                str(tmp_path / "none.spice"), "--dir", str(tmp_path), "--vdd", "3.3",
                                "--corner", "tt_025C_3v30", "--lib", str(LIB)])
    assert status == 1
    assert "missing" in capsys.readouterr().err
