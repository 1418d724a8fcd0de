# pair_load checked as a PMOS group, which leaves its NMOS units unnamed

# top cell of the GDS
cell = "pair_load"

[[group]]
device = "pmos"
ring = "nwell"
dummies = 1
