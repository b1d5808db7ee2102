# bad placement list: the second row starts 0.24 um, half a site, to the right

rows = [
    [["tuvex__tap_1", 0.00, "N"],  ["tuvex__inv_1", 1.44, "N"],  ["tuvex__tap_1", 2.88, "N"]],
    [["tuvex__tap_1", 0.24, "FS"], ["tuvex__inv_1", 1.68, "FS"], ["tuvex__tap_1", 3.12, "FS"]],
]
