# ==============================================================================
# flop_liberty.py  the flip-flop's group in a Liberty text
# ==============================================================================

import pytest
from liberty.parser import parse_liberty

CELL = "tuvex__dff_tg_1"


def flop_cell(text, source):
    """The library and the flip-flop's cell group, or a test failure that asks for make lib."""
    library = parse_liberty(text)
    found = library.get_groups("cell", CELL)
    if not found:
        pytest.fail(f"{source} has no {CELL}, run make lib")
    return library, found[0]


def clk_to_q_arc(text, source):
    """The library and the flip-flop's one rising_edge arc from CLK to Q."""
    library, cell = flop_cell(text, source)
    arcs = [timing for pin in cell.get_groups("pin", "Q") for timing in pin.get_groups("timing")
            if str(timing.get("related_pin")).strip('"') == "CLK"
            and str(timing.get("timing_type")).strip('"') == "rising_edge"]
    if len(arcs) != 1:
        pytest.fail(f"{source}: {CELL} has {len(arcs)} rising_edge arcs from CLK to Q")
    return library, arcs[0]
