# bad placement list: no rows at all

about = "empty"
