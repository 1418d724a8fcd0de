# pair_load asked for two dummies at each row end, one more than it has

# top cell of the GDS
cell = "pair_load"

[[group]]
device = "nmos"
ring = "sub"
dummies = 2
