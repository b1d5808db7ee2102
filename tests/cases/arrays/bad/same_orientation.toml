# bad placement list: two rows with VGND at the bottom, one over the other

rows = [
    [["tuvex__tap_1", 0.00, "N"], ["tuvex__inv_1", 1.44, "N"], ["tuvex__tap_1", 2.88, "N"]],
    [["tuvex__tap_1", 0.00, "N"], ["tuvex__inv_1", 1.44, "N"], ["tuvex__tap_1", 2.88, "N"]],
]
