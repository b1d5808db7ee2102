# bad placement list: one empty site between the inverter and the tap

rows = [
    [["tuvex__tap_1", 0.00, "N"], ["tuvex__inv_1", 1.44, "N"], ["tuvex__tap_1", 3.36, "N"]],
]
