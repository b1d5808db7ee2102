# ==============================================================================
# test_flop_bench_methods.py  flip-flop bench figures against second methods
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest
from flop_liberty import CELL, clk_to_q_arc
from test_clkbuf import axis, interpolate
from test_flop_clk_cap_ac import FACTOR, admittance, compare
from test_flop_hand import devices, oxide, wiring

from tuvex.characterise import cells
from tuvex.spice.spicelog import read
from tuvex.study import flop

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY   = ROOT / "build" / "lib"

CORNERS = {corner.process: corner for corner in cells.read_corners()}
TYPICAL = CORNERS["tt"]
SLOW    = CORNERS["ss"]

# Nets that the clock swings inside the cell, besides CLK itself
CLOCK_NETS = {"tuvex__dff_tg_1": ("clkb", "clki"), "tuvex__dff_c2mos_1": ("clkb", "clki")}

# The hand figure charges every clock net once per cycle and leaves out the
# clock inverters' crowbar current and the latch nets' small swings on each
# edge. It reads 0.92 of the bench at tt.
ENERGY_BAND = (0.7, 1.3)

# A state held for 20 us, against the operating point seeded after 100 ns
HELD_TIME  = 20e-6
LEAK_BAND  = (0.9, 1.1)

# The Liberty table at the bench's clock slew (20 to 80 % of a 0.1 ns
# ramp) and load. Rise and fall differ by 2 % at tt, so a swap of the two
# edges passes this band and only a factor on the delay is caught.
BENCH_SLEW = 0.6 * flop.RAMP
DELAY_BAND = (0.95, 1.05)


def built(path, hint):
    if not path.is_file():
        pytest.fail(f"{path} is missing, {hint}")
    return path


def within(value, reference, band):
    return band[0] <= value / reference <= band[1]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    built(EXTRACTED, f"run signoff extract signoff/tuvex.toml {CELL}")
    found = {}

    def at(corner):
        if corner.name not in found:
            folder = tmp_path_factory.mktemp(f"bench_{corner.name}")
            header, vdd = flop.local_header(corner.name, folder)
            found[corner.name] = flop.run(CELL, header, EXTRACTED, folder, vdd, len(os.sched_getaffinity(0)))
            print(f"\nbench at {corner.name}: " + ", ".join(f"{name} {value:.4g}"
                                                          for name, value in found[corner.name].items()))
        return found[corner.name]
    return at


# ------------------------------------------------------------------------------
# CLK pin capacitance against the AC admittance
# ------------------------------------------------------------------------------

def test_clk_cap_matches_ac_admittance(tmp_path, bench):
    rails = admittance(tmp_path, TYPICAL)
    mean = (rails[0] + rails[1]) / 2
    value = bench(TYPICAL)["clk_cap_ff"] * 1e-15
    print(f"AC mean {mean * 1e15:.3f} fF, bench {value * 1e15:.3f} fF")
    assert not compare({"bench": value}, mean)
    assert compare({"doubled": 2 * value}, mean) and compare({"halved": value / 2}, mean)


# ------------------------------------------------------------------------------
# Clock energy against a hand figure
# ------------------------------------------------------------------------------

def model_deck(corner):
    """One device of each kind, whose models showmod lists."""
    return "\n".join([
        f"* {CELL} device models at {corner.name}",
        *flop.corners.section(corner.process, flop.corners.library()),
        f".temp {corner.temp:g}",
        "xn d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5",
        "xp d g b b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5",
        "vd d 0 0", "vg g 0 0", f"vb b 0 {corner.vdd:g}",
        ".control", "op",
        *(f"showmod m.x{kind[0]}.msky130_fd_pr__{kind}_g5v0d10v5 : toxe epsrox cjs cjsws"
          for kind in ("nfet", "pfet")),
        ".endc", ".end"]) + "\n"


def junction(text, source):
    """Zero-bias area and sidewall junction capacitance of nfet and pfet, in F/m2 and F/m."""
    area = re.findall(r"^\s*cjs\s+(\S+)", text, flags=re.M)
    side = re.findall(r"^\s*cjsws\s+(\S+)", text, flags=re.M)
    if len(area) != 2 or len(side) != 2:
        pytest.fail(f"{source}: {len(area)} cjs and {len(side)} cjsws listings, not 2")
    return {kind: (float(a), float(s)) for kind, a, s in zip(("nfet", "pfet"), area, side)}


def terminal_junction(device, net, capacitance):
    """Junction capacitance of a device's drain and source on net, from the extracted ad, pd, as, ps."""
    sizes = dict(word.split("=", 1) for word in device["rest"] if "=" in word)
    area, side = capacitance[device["kind"]]
    total = 0.0
    for terminal, letter in (("drain", "d"), ("source", "s")):
        if device[terminal] == net:
            total += area * float(sizes[f"a{letter}"]) * 1e-12 + side * float(sizes[f"p{letter}"]) * 1e-6
    return total


def clock_capacitance(netlist, nets, gate, capacitance):
    """Gate, junction and wiring capacitance of each clock net, in F."""
    found = devices(netlist)
    parts = {}
    for net in nets:
        gates = sum(gate[device["kind"]] * device["area"] for device in found if device["gate"] == net)
        junctions = sum(terminal_junction(device, net, capacitance) for device in found)
        parts[net] = {"gate": gates, "junction": junctions, "wiring": wiring(netlist, net)}
        if not gates:
            pytest.fail(f"no device has its gate on the clock net {net}")
    return parts


def hand_energy(netlist, nets, pin, vdd, listing, source):
    parts = clock_capacitance(netlist, nets, oxide(listing, source), junction(listing, source))
    total = pin + sum(sum(part.values()) for part in parts.values())
    return vdd ** 2 * total, parts


def test_clk_energy_matches_hand_figure(tmp_path, bench):
    (tmp_path / "models.sp").write_text(model_deck(TYPICAL))
    with open(tmp_path / "models.log", "w") as out:
        subprocess.run(["ngspice", "-b", "models.sp"], cwd=tmp_path, stdout=out, stderr=subprocess.STDOUT,
                       check=True)
    listing = (tmp_path / "models.log").read_text()

    figures = bench(TYPICAL)
    energy, parts = hand_energy(EXTRACTED.read_text(), CLOCK_NETS[CELL], figures["clk_cap_ff"] * 1e-15,
                                TYPICAL.vdd, listing, tmp_path / "models.log")
    for net, part in parts.items():
        print(f"{net}: " + ", ".join(f"{name} {value * 1e15:.3f} fF" for name, value in part.items()))
    value = figures["clk_energy_fj"] * 1e-15
    print(f"hand {energy * 1e15:.1f} fJ, bench {value * 1e15:.1f} fJ, ratio {value / energy:.3f}")
    assert within(value, energy, ENERGY_BAND)
    assert not within(2 * value, energy, ENERGY_BAND) and not within(value / 2, energy, ENERGY_BAND)


def test_hand_energy_adds_every_part():
    netlist = "\n".join([
        ".subckt probe CLK clkb VPWR VGND",
        "X0 clkb CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=2 as=0.1 ps=1 w=1 l=0.5",
        "X1 x clkb VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.5",
        "C0 clkb VGND 1e-15",
        ".ends"])
    listing = ("toxe 1e-8\nepsrox 3.9\ncjs 1e-3\ncjsws 1e-10\n"
               "toxe 1e-8\nepsrox 3.9\ncjs 2e-3\ncjsws 2e-10\n")
    energy, parts = hand_energy(netlist, ("clkb",), 1e-15, 2.0, listing, "probe.log")
    gate = 3.9 * 8.854e-12 / 1e-8 * 1e-12
    assert parts["clkb"]["gate"] == pytest.approx(gate)
    assert parts["clkb"]["junction"] == pytest.approx(1e-3 * 0.2e-12 + 1e-10 * 2e-6)
    assert parts["clkb"]["wiring"] == pytest.approx(1e-15)
    assert energy == pytest.approx(4 * (1e-15 + gate + 0.4e-15 + 1e-15))


def test_hand_energy_without_the_junction_listing_fails():
    with pytest.raises(pytest.fail.Exception, match="1 cjs"):
        junction("cjs 1e-3\ncjsws 1e-10\ncjsws 2e-10\n", "probe.log")


@pytest.mark.parametrize("ratio, passes", [(0.69, False), (0.71, True), (1.29, True), (1.31, False)])
def test_energy_band_limits(ratio, passes):
    assert within(ratio * 100e-15, 100e-15, ENERGY_BAND) == passes


# ------------------------------------------------------------------------------
# Leakage against a held transient
# ------------------------------------------------------------------------------

def held_deck(corner, header, state):
    """The bench's writing transient for one state, held for 20 us."""
    text = flop.state_deck(CELL, header, EXTRACTED, corner.vdd, state)
    head = text[:text.index(".control")]

    # Trapezoidal steps of 200 ns ring in the supply currents (2.5 uW at
    # ss against 0.93 nW), so the held run integrates with gear.
    return head + "\n".join([
        ".option method=gear",
        ".control", "set num_threads=1",
        f"tran 10p {HELD_TIME:g} 0 200n",
        "let power = -(v(vpwr)*i(vvpwr) + v(vpb)*i(vvpb) + v(clk)*i(vclk) + v(d)*i(vd))",
        f"meas tran held_power find power at={HELD_TIME:g}",
        f"meas tran held_q find v(q) at={HELD_TIME:g}",
        ".endc", ".end"]) + "\n"


def test_leakage_matches_a_held_transient(tmp_path, bench):
    figures = bench(SLOW)
    worst = max(flop.STATES, key=lambda state: figures[f"leakage_{flop.state_label(state)}_nw"])
    header, _ = flop.local_header(SLOW.name, tmp_path)
    (tmp_path / "held.sp").write_text(held_deck(SLOW, header, worst))
    with open(tmp_path / "held.log", "w") as out:
        subprocess.run(["ngspice", "-b", "held.sp"], cwd=tmp_path, stdout=out, stderr=subprocess.STDOUT,
                       check=True)
    found = read(tmp_path / "held.log", ["held_power", "held_q"])
    flop.check_level("Q after 20 us", found["held_q"], worst[2], SLOW.vdd)

    value = figures["leakage_nw"] * 1e-9
    print(f"state {flop.state_label(worst)}: held {found['held_power'] * 1e9:.4f} nW, "
          f"bench {value * 1e9:.4f} nW")
    assert within(value, found["held_power"], LEAK_BAND)
    assert not within(2 * value, found["held_power"], LEAK_BAND)
    assert not within(value / 2, found["held_power"], LEAK_BAND)


@pytest.mark.parametrize("ratio, passes", [(0.89, False), (0.91, True), (1.09, True), (1.11, False)])
def test_leakage_band_limits(ratio, passes):
    assert within(ratio * 1e-9, 1e-9, LEAK_BAND) == passes


# ------------------------------------------------------------------------------
# CLK to Q against the Liberty table
# ------------------------------------------------------------------------------

def liberty_delays(text, source, slew, load):
    """CLK to Q of each Q edge at slew (ns) and load (pF), in ns."""
    library, arc = clk_to_q_arc(text, source)
    delays = {}
    for edge in ("rise", "fall"):
        tables = arc.get_groups(f"cell_{edge}")
        if len(tables) != 1:
            pytest.fail(f"{source}: CLK to Q has {len(tables)} cell_{edge} tables")
        delays[edge] = interpolate(axis(tables[0], library, "index_1"), axis(tables[0], library, "index_2"),
                                   tables[0].get_array("values"), slew, load)
    return delays


def test_clk_to_q_matches_liberty(bench):
    path = built(LIBERTY / f"tuvex__{TYPICAL.name}.lib", "run make lib")
    table = liberty_delays(path.read_text(), path, BENCH_SLEW * 1e9, flop.LOAD * 1e12)
    figures = bench(TYPICAL)
    for edge in ("rise", "fall"):
        value = figures[f"clk_to_q_{edge}_ns"]
        print(f"Q {edge}: bench {value:.4f} ns, Liberty {table[edge]:.4f} ns")
        assert within(value, table[edge], DELAY_BAND)
        assert not within(2 * value, table[edge], DELAY_BAND)
        assert not within(value / 2, table[edge], DELAY_BAND)
    assert within(figures["clk_to_q_ns"], max(table.values()), DELAY_BAND)


LIBRARY = """library ("probe") {
  lu_table_template ("delay_template_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.4");
    index_2 ("0.005, 0.015, 0.03");
  }
  cell ("%s") {
    pin ("Q") {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise ("delay_template_3x3") { values ("1, 2, 3", "2, 3, 4", "3, 4, 5"); }
        %s ("delay_template_3x3") { values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5"); }
      }
    }
  }
}
"""


def test_table_is_read_between_its_points():
    delays = liberty_delays(LIBRARY % (CELL, "cell_fall"), "probe.lib", 0.1, 0.01)
    assert delays["rise"] == pytest.approx(2.0) and delays["fall"] == pytest.approx(0.5)


@pytest.mark.parametrize("cell, group, slew, message", [
    ("tuvex__inv_1", "cell_fall", 0.1, "run make lib"),
    (CELL, "cell_fell", 0.1, "0 cell_fall tables"),
    (CELL, "cell_fall", 0.02, "input slew 0.02 lies outside"),
])
def test_liberty_without_the_point_fails(cell, group, slew, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        liberty_delays(LIBRARY % (cell, group), "probe.lib", slew, 0.01)


@pytest.mark.parametrize("ratio, passes", [(0.94, False), (0.96, True), (1.04, True), (1.06, False)])
def test_delay_band_limits(ratio, passes):
    assert within(ratio * 0.6, 0.6, DELAY_BAND) == passes


@pytest.mark.parametrize("ratio, passes", [(1 / FACTOR - 0.01, False), (1 / FACTOR + 0.01, True),
                                           (FACTOR - 0.01, True), (FACTOR + 0.01, False)])
def test_clk_cap_band_limits(ratio, passes):
    assert (not compare({"bench": ratio * 2e-15}, 2e-15)) == passes
