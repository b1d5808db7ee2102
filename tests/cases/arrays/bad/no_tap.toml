# bad placement list: an open row with no tap in it

filled = false
reason = "a probe"
rows = [
    [["tuvex__inv_1", 0.00, "N"], ["tuvex__inv_1", 1.44, "N"]],
]
