# bad placement list: an array that is not a filled block, with no reason given

filled = false
rows = [
    [["tuvex__tap_1", 0.00, "N"], ["tuvex__inv_1", 1.44, "N"]],
]
