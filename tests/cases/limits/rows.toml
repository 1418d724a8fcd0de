# Test input of tests/test_study.tcl: limits rows, one garbled, one twice
kind = "analog"

[[corner]]
name = "tt"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = -6
unit = "dB"

[[spec]]
name = "headroom"
figure = "tile.best_code"
min = 2
max = 29

[[spec]]
name = "garbled"
figure = "tile.x"
max = 1.2.3

[[spec]]
name = "twice"
figure = "tile.y"
max = 1

[[spec]]
name = "twice"
figure = "tile.z"
max = 2
