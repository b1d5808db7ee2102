# bad placement list: a cell that the library does not hold

rows = [
    [["tuvex__tap_1", 0.00, "N"], ["nokit__inv_1", 1.44, "N"], ["tuvex__tap_1", 2.88, "N"]],
]
