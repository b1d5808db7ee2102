# bad placement list: the inverter starts one site inside the tap

rows = [
    [["tuvex__tap_1", 0.00, "N"], ["tuvex__inv_1", 0.96, "N"], ["tuvex__tap_1", 2.40, "N"]],
]
