# quad_core asked for two dummies at each row end: its rows of four units
# are one short of two dummies at each end and a device between

# top cell of the GDS
cell = "quad_core"

[[group]]
device = "nmos"
ring = "sub"
dummies = 2
