# ==============================================================================
# test_hold_methods.py  hold bench against the seeded operating points
# ==============================================================================

import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tuvex.characterise.cells import FLOPS
from tuvex.spice.spicelog import values, wrdata
from tuvex.study import flop, hold

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CORNER    = "ss_100C_3v00"

# The supply power after 1 ms against the operating point that the flip-flop
# bench seeds after 100 ns. The operating point also counts the input
# sources, whose gate current is far below a picowatt.
POWER_BAND = (0.9, 1.1)

# Every net's level after 1 ms against the operating point, in volts. The
# level figure's arithmetic is held by test_hold.py.
LEVEL_BAND = 1e-3


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run signoff extract signoff/tuvex.toml {cell}")
    return path


def local_deck(header, vdd):
    """The bench deck with the models and the extracted cells that signoff would supply."""
    title, *body = hold.deck().splitlines()
    includes = [f".include {header}", *(f".include {netlist(cell)}" for cell in FLOPS)]
    return "\n".join([title, *includes, *body]).replace("{vdd}", flop.number(vdd)) + "\n"


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold")
    header, vdd = flop.local_header(CORNER, folder)
    (folder / "hold.sp").write_text(local_deck(header.resolve(), vdd))
    status = subprocess.run(["ngspice", "-b", "hold.sp"], cwd=folder, capture_output=True, text=True)
    assert status.returncode == 0, status.stdout[-2000:]
    columns = wrdata(folder / hold.DATA, ["time"])
    return hold.figures(folder / hold.DATA), {name: values[-1] for name, values in columns.items()}


@pytest.fixture(scope="module")
def seeded(tmp_path_factory):
    """Power and net levels of every state from the bench's seeded operating points."""
    folder = tmp_path_factory.mktemp("seeded")
    header, vdd = flop.local_header(CORNER, folder)
    jobs = {(cell, state): flop.state_deck(cell, header.resolve(), netlist(cell).resolve(), vdd, state)
            for cell in FLOPS for state in flop.STATES}
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = {key: pool.submit(flop.simulate, folder / hold.short(key[0]), flop.state_label(key[1]), text)
                for key, text in jobs.items()}
        logs = {key: future.result() for key, future in logs.items()}
    powers = {cell: flop.leakage(cell, {flop.state_label(state): logs[(cell, state)] for state in flop.STATES}, vdd)
              for cell in FLOPS}
    levels = {(cell, state): values(logs[(cell, state)], [f"level_{net}" for net in flop.expected(cell, state)],
                                    f"{cell} {flop.state_label(state)}")
              for cell, state in logs}
    return powers, levels


@pytest.mark.parametrize("cell", list(FLOPS))
def test_held_power_matches_the_seeded_operating_point(held, seeded, cell):
    figures, _ = held
    name = hold.short(cell)
    for state, power in seeded[0][cell].items():
        ratio = figures[f"{name}_{flop.state_label(state)}_power_nw"] / (power * 1e9)
        assert POWER_BAND[0] <= ratio <= POWER_BAND[1], f"{cell} {state}: ratio {ratio:.3f}"


@pytest.mark.parametrize("cell", list(FLOPS))
def test_held_levels_match_the_seeded_operating_point(held, seeded, cell):
    _, end = held
    for state in flop.STATES:
        found = seeded[1][(cell, state)]
        for net in flop.expected(cell, state):
            difference = abs(end[hold.probe(cell, state, net)] - found[f"level_{net}"])
            assert difference < LEVEL_BAND, f"{cell} {state} {net}: {difference * 1e3:.2f} mV apart"


@pytest.mark.parametrize("ratio, passes", [(0.89, False), (0.91, True), (1.09, True), (1.11, False)])
def test_power_band_limits(ratio, passes):
    assert (POWER_BAND[0] <= ratio <= POWER_BAND[1]) == passes

