# Rule file asking for one dummy fewer than none

cell = "pair_load"

[[group]]
device = "nmos"
ring = "sub"
dummies = -1
