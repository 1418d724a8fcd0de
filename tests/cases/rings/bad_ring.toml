# Rule file naming a ring kind that the check does not know

cell = "pair_load"

[[group]]
device = "nmos"
ring = "deep_nwell"
dummies = 1
