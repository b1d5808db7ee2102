# bad placement list: an entry with no orientation

rows = [
    [["tuvex__tap_1", 0.00], ["tuvex__inv_1", 1.44, "N"], ["tuvex__tap_1", 2.88, "N"]],
]
