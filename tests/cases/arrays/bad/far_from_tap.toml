# bad placement list: 60 sites of cells between two taps, so the middle lies 15.12 um from both tap contacts

rows = [
    [
        ["tuvex__tap_1", 0.00, "N"],
        ["tuvex__dff_tg_1", 1.44, "N"],
        ["tuvex__dff_tg_1", 14.40, "N"],
        ["tuvex__inv_1", 27.36, "N"],
        ["tuvex__inv_1", 28.80, "N"],
        ["tuvex__tap_1", 30.24, "N"],
    ],
]
