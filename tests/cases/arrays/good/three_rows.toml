# placement list for the builder's unit tests: three rows, the middle one flipped and mirrored, eleven instances, 5.76 um wide

about = "unit test"
rows = [
    [["tuvex__tap_1", 0.00, "N"],  ["tuvex__inv_1", 1.44, "N"],  ["tuvex__tie_1", 2.88, "FN"], ["tuvex__tap_1", 4.32, "N"]],
    [["tuvex__tap_1", 0.00, "FS"], ["tuvex__tie_1", 1.44, "S"],  ["tuvex__inv_1", 2.88, "FS"], ["tuvex__tap_1", 4.32, "S"]],
    [["tuvex__tap_1", 1.44, "N"],  ["tuvex__inv_1", 2.88, "FN"], ["tuvex__tap_1", 4.32, "N"]],
]
