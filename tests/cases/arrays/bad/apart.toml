# bad placement list: the second row starts clear of the first, so their shared rail is in two pieces

rows = [
    [["tuvex__tap_1", 0.00, "N"],  ["tuvex__inv_1", 1.44, "N"],  ["tuvex__tap_1", 2.88, "N"]],
    [["tuvex__tap_1", 4.80, "FS"], ["tuvex__inv_1", 6.24, "FS"], ["tuvex__tap_1", 7.68, "FS"]],
]
