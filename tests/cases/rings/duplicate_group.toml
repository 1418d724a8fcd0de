# Rule file giving the NMOS units of pair_load two groups

cell = "pair_load"

[[group]]
device = "nmos"
ring = "sub"
dummies = 1

[[group]]
device = "nmos"
ring = "nwell"
dummies = 1
