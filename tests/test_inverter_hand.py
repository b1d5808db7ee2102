# ==============================================================================
# test_inverter_hand.py  inverter delays against a hand estimate
# ==============================================================================

import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tuvex.spice import corners, spicelog

ROOT      = Path(__file__).resolve().parent.parent
LIBERTY   = ROOT / "build" / "lib" / "tuvex__tt_025C_3v30.lib"
EXTRACTED = ROOT / "build" / "extracted" / "tuvex__inv_1.spice"

# Driving device, gate level and drain sweep of each output edge, in vdd
EDGES = {
    "fall": ("nfet", 1, 1.0, 0.5),
    "rise": ("pfet", 0, 0.0, 0.5),
}

# At 0.05 ns and 60 fF the table reads 1.10 (fall) and 1.09 (rise) times the
# estimate. Swapped tables read 1.48 and 0.81, a factor of 2 reads 0.55 or 2.2.
# The drain junctions and gate overlaps are left out. At the start of the
# sweep ngspice gives 0.24 and 0.40 fF of junction (capbd) and 0.24 and 0.27 fF
# of overlap (cgdo), about 2 % of the load. Like the input ramp they only slow
# the cell, so the band is placed above 1.
LOW  = 0.95
HIGH = 1.25


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make lib")
    return path.read_text()


def drive_current(tmp_path, device_line, vdd, temp, gate, start, stop):
    """Mean drain current of one extracted device over a drain sweep."""
    step = (stop - start) / 33
    deck = ["* tuvex__inv_1 device current, hand estimate",
            *corners.section("tt", corners.library()),
            f".temp {temp:g}",
            device_line,
            f"vy y 0 {start:g}",
            f"va a 0 {gate:g}",
            "vvgnd vgnd 0 0",
            "vvnb vnb 0 0",
            f"vvpwr vpwr 0 {vdd:g}",
            f"vvpb vpb 0 {vdd:g}",
            ".control",
            "set num_threads=1",
            f"dc vy {start:g} {stop:g} {step:g}",
            "let current = mean(abs(i(vy)))",
            "print current",
            ".endc",
            ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")

    log = tmp_path / "deck.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    assert status == 0, f"ngspice exited {status}, see {log}"
    return spicelog.read(log, ["current"])["current"]


@pytest.mark.parametrize("edge", EDGES)
def test_delay_at_large_load_matches_hand_estimate(tmp_path, edge):
    library = parse_liberty(built(LIBERTY))
    netlist = built(EXTRACTED)
    device, gate, start, stop = EDGES[edge]
    vdd = library["nom_voltage"]

    # fastest slew, largest load
    table = (library.get_group("cell", "tuvex__inv_1").get_group("pin", "Y")
             .get_groups("timing")[0].get_group(f"cell_{edge}"))
    template = library.get_group("lu_table_template", table.args[0])
    delay = table.get_array("values")[0, -1] * 1e-9
    load = template.get_array("index_2")[0, -1] * 1e-12

    # extracted wiring on Y and the driving device
    words = [line.split() for line in netlist.splitlines()]
    wiring = sum(float(line[3]) for line in words if line and line[0].startswith("Cw") and "Y" in line[1:3])
    devices = [" ".join(line) for line in words if f"sky130_fd_pr__{device}_g5v0d10v5" in line]
    assert len(devices) == 1, f"{EXTRACTED}: {len(devices)} {device} devices"

    current = drive_current(tmp_path, devices[0], vdd, library["nom_temperature"],
                            gate * vdd, start * vdd, stop * vdd)
    estimate = (load + wiring) * vdd / 2 / current
    ratio = delay / estimate
    assert LOW < ratio < HIGH, (f"cell_{edge} {delay * 1e9:.4f} ns, estimate {estimate * 1e9:.4f} ns, "
                                f"ratio {ratio:.3f} outside {LOW} to {HIGH}")
