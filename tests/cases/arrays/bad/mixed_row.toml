# bad placement list: an FS cell in a row of N cells

rows = [
    [["tuvex__tap_1", 0.00, "N"], ["tuvex__inv_1", 1.44, "FS"], ["tuvex__tap_1", 2.88, "N"]],
]
