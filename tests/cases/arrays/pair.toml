# ==============================================================================
# pair.toml  placement list: an isolated catecorner pair across each rail
# ==============================================================================

# DR1 of the design review: two logic cells that meet at one corner across a
# shared rail, with no cell in the other two quarters around that corner.
# Inverters meet across VPWR (rows 0 and 1) and across VGND (rows 1 and 2);
# each row holds a tap at its far end.

about  = "an inverter pair that meets only at a corner, across VPWR and across VGND"
filled = false
reason = "the pair must meet with no cell in the other two quarters, so the meeting ends of its rows have no tap"

rows = [
    [["tuvex__tap_1", 0.00, "N"],  ["tuvex__inv_1", 1.44, "N"]],
    [["tuvex__inv_1", 2.88, "FS"], ["tuvex__tap_1", 4.32, "FS"]],
    [["tuvex__tap_1", 0.00, "N"],  ["tuvex__inv_1", 1.44, "N"]],
]
