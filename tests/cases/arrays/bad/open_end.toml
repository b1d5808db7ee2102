# bad placement list: a filled block whose row ends in an inverter

rows = [
    [["tuvex__tap_1", 0.00, "N"], ["tuvex__inv_1", 1.44, "N"]],
]
