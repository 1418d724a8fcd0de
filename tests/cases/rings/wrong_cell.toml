# Rule file naming a cell that the GDS does not hold

# top cell of the GDS
cell = "pair_loads"

[[group]]
# every NMOS unit of the cell
device = "nmos"
# closed, contacted ptap ring around the group
ring = "sub"
# dummy units at each row end
dummies = 1
