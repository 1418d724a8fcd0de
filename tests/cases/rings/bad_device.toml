# Rule file naming a device kind that the check does not know

cell = "pair_load"

[[group]]
device = "npn"
ring = "sub"
dummies = 1
