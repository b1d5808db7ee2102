# bad placement list: an orientation that DEF does not name for a row

rows = [
    [["tuvex__tap_1", 0.00, "N"], ["tuvex__inv_1", 1.44, "R90"], ["tuvex__tap_1", 2.88, "N"]],
]
