# bad placement list: a space in the file's stem would split the subcircuit's name

rows = [
    [["tuvex__tap_1", 0.00, "N"]],
]
