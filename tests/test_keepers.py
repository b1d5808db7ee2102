# ==============================================================================
# test_keepers.py  keeper removal rule and cost table
# ==============================================================================

import klayout.db as db
import pytest

from tuvex import layers
from tuvex.study import keepers

CELL = keepers.CELL
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# A made-up extraction with the TSPC keepers' topology: long devices on X, Y
# and QB, series devices through xn, yn and yp, and a stage on X and Y.
STAGE = [
    f"X0 y x en VNB {NFET} w=0.84 l=0.5",
    f"X1 en clki VGND VNB {NFET} w=0.84 l=0.5",
    f"X2 y x VPWR VPB {PFET} w=0.84 l=0.5",
    f"X3 Q qb VGND VNB {NFET} w=0.84 l=0.5",
]
LONG = [
    f"X4 xn y x VNB {NFET} w=0.42 l=2",
    f"X6 yn qb y VNB {NFET} w=0.42 l=2",
    f"X7 yp qb y VPB {PFET} w=0.42 l=2",
    f"X8 qb Q VGND VNB {NFET} w=0.42 l=1",
    f"X9 qb Q VPWR VPB {PFET} w=0.42 l=1",
]
SERIES = [
    f"X10 VGND clki xn VNB {NFET} w=0.42 l=0.5",
    f"X12 VGND clki yn VNB {NFET} w=0.42 l=0.5",
    f"X13 VPWR qb yp VPB {PFET} w=0.42 l=0.5",
]
WIRING = ["Cw0 x y 1e-16", "Cw1 VGND xn 3e-18", "Cw2 y yp 1e-18"]


def netlist(path, devices):
    lines = [f"* {CELL}, made up", f".subckt {CELL} CLK D Q VGND VNB VPB VPWR",
             *devices, *WIRING, f".ends {CELL}"]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Removal rule
# ------------------------------------------------------------------------------

def test_eight_removed(tmp_path):
    source = netlist(tmp_path / "cell.spice", STAGE + LONG + SERIES)
    removed, left = keepers.bare_netlist(source, tmp_path / "bare.spice")
    assert sorted(device.name for device in removed) == sorted(line.split()[0] for line in LONG + SERIES)
    assert left == len(STAGE)

    written = (tmp_path / "bare.spice").read_text()
    _, _, devices = keepers.read_extracted(tmp_path / "bare.spice")
    assert [device.name for device in devices] == ["X0", "X1", "X2", "X3"]
    assert "Cw0 x y" in written
    assert "Cw1" not in written and "Cw2" not in written


def test_continuation_lines(tmp_path):
    split = [line.replace(" w=", "\n+ w=") for line in STAGE + LONG + SERIES]
    source = netlist(tmp_path / "cell.spice", split)
    removed, left = keepers.bare_netlist(source, tmp_path / "bare.spice")
    assert (len(removed), left) == (keepers.KEEPERS, len(STAGE))


@pytest.mark.parametrize("missing", [LONG[0], LONG[3], SERIES[2]])
def test_keeper_missing_fails(tmp_path, missing):
    devices = [line for line in STAGE + LONG + SERIES if line != missing]
    source = netlist(tmp_path / "cell.spice", devices)
    with pytest.raises(keepers.KeeperError, match="not 8"):
        keepers.bare_netlist(source, tmp_path / "bare.spice")
    assert not (tmp_path / "bare.spice").exists()


def test_extra_long_device_fails(tmp_path):
    extra = f"X14 Q x VGND VNB {NFET} w=0.42 l=2"
    source = netlist(tmp_path / "cell.spice", STAGE + LONG + SERIES + [extra])
    with pytest.raises(keepers.KeeperError, match="9 keeper devices"):
        keepers.bare_netlist(source, tmp_path / "bare.spice")


def test_shared_series_node_is_not_a_keeper(tmp_path):
    # a third device on xn takes X10 out of the rule, leaving seven
    third = f"X14 xn D VGND VNB {NFET} w=0.42 l=0.5"
    source = netlist(tmp_path / "cell.spice", STAGE + LONG + SERIES + [third])
    with pytest.raises(keepers.KeeperError, match="7 keeper devices"):
        keepers.bare_netlist(source, tmp_path / "bare.spice")


def test_missing_file_fails(tmp_path):
    with pytest.raises(keepers.KeeperError, match="missing"):
        keepers.bare_netlist(tmp_path / "absent.spice", tmp_path / "bare.spice")


def test_other_cell_fails(tmp_path):
    source = netlist(tmp_path / "cell.spice", STAGE + LONG + SERIES)
    source.write_text(source.read_text().replace(CELL, "tuvex__dff_tg_1"))
    with pytest.raises(keepers.KeeperError, match="not tuvex__dff_tspc_1"):
        keepers.bare_netlist(source, tmp_path / "bare.spice")


# ------------------------------------------------------------------------------
# Keeper columns of a drawing
# ------------------------------------------------------------------------------

def drawing(path, gates, contacts, chains):
    """Gates (left, length) and contact columns (left) across an NMOS and a
    PMOS row of each chain (left, right), in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    rows = ((870, 1290), (3320, 3740))
    for bottom, top in rows:
        for left, right in chains:
            cell.shapes(layout.layer(*layers.DIFF)).insert(db.Box(left, bottom, right, top))
        for left, length in gates:
            cell.shapes(layout.layer(*layers.POLY)).insert(db.Box(left, bottom - 130, left + length, top + 130))
        for left in contacts:
            cell.shapes(layout.layer(*layers.LICON)).insert(db.Box(left, bottom + 100, left + 170, bottom + 270))
    cell.shapes(layout.layer(*layers.BOUNDARY)).insert(db.Box(0, 0, 20000, 4070))
    layout.write(str(path))
    return path


def test_keeper_columns(tmp_path):
    # chain 1: contact, stage gate, contact X, long keeper, series keeper, rail contact
    # chain 2: contact Y, long, series, rail contact, long, contact QB, stage gate, contact; the
    # contact on Y serves the keeper alone, so the stretch starts at the diffusion edge
    gates = [(1000, 500), (2000, 2000), (4210, 500),
             (6000, 2000), (8210, 500), (9000, 2000), (11500, 500)]
    contacts = [500, 1700, 4765, 5700, 8765, 11150, 12150]
    chains = [(400, 5000), (5600, 12400)]
    path = drawing(tmp_path / "cell.gds", gates, contacts, chains)

    stretches, width, height = keepers.keeper_columns(path, expected=10)
    assert stretches == [pytest.approx((2.0, 5.0)), pytest.approx((5.6, 11.0))]
    assert (width, height) == (20.0, 4.07)


def test_keeper_columns_count_fails(tmp_path):
    gates = [(1000, 500), (2000, 2000), (4210, 500)]
    path = drawing(tmp_path / "cell.gds", gates, [500, 1700, 4765], [(400, 5000)])
    with pytest.raises(keepers.KeeperError, match="4 keeper gates"):
        keepers.keeper_columns(path)


def test_keeper_columns_missing_gds_fails(tmp_path):
    with pytest.raises(keepers.KeeperError, match="missing"):
        keepers.keeper_columns(tmp_path / "absent.gds")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_table_differences():
    rows = keepers.table({"devices": 28, "clk_cap_ff": 5.5, "leakage_nw": 0.25},
                         {"devices": 18, "clk_cap_ff": 4.0, "leakage_nw": 0.75, "extra": 1.0})
    assert [row[0] for row in rows] == ["devices", "clk_cap_ff", "leakage_nw"]
    assert rows[0] == ("devices", 28, 18, 10)
    assert rows[1][3] == pytest.approx(1.5)
    assert rows[2][3] == pytest.approx(-0.5)


def test_table_missing_figure_fails():
    with pytest.raises(keepers.KeeperError, match="clk_cap_ff"):
        keepers.table({"devices": 28, "clk_cap_ff": 5.5}, {"devices": 18})


# ------------------------------------------------------------------------------
# States held
# ------------------------------------------------------------------------------

def state_log(levels, vdd, power, moved=()):
    lines = [f"power = {power}"]
    for net, level in levels.items():
        at = (1 - level) * vdd if net in moved else level * vdd
        lines += [f"level_{net} = {at}", f"end_{net} = {level * vdd}"]
    return "\n".join(lines + ["bench done"]) + "\n"


def test_lost_states_are_named_not_raised():
    vdd = 3.3
    logs = {}
    for state in keepers.flop.STATES:
        label = keepers.flop.state_label(state)
        levels = keepers.flop.expected(CELL, state)
        logs[label] = state_log(levels, vdd, 2e-11, moved=("q", "qb") if label == "d1c0q0" else ())

    powers, lost = keepers.held_states(logs, vdd)
    assert len(powers) == 8
    assert list(lost) == ["d1c0q0"]
    assert lost["d1c0q0"]["q"] == pytest.approx((vdd, 0.0, 0.0))
    assert lost["d1c0q0"]["qb"] == pytest.approx((0.0, vdd, vdd))
