# bad placement list: not TOML

rows = [[["tuvex__tap_1", 0.00, "N"]
