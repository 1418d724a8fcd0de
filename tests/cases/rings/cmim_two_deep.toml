# Small cap_cmim grid asked for a dummy border two units deep, which
# leaves no unit of its four rows inside

# top cell of the GDS
cell = "cmim_grid"

[[group]]
device = "cmim"
ring = "sub"
dummies = 2
