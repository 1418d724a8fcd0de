# Rings and dummies of the small cap_cmim grids that cmim_grid.py draws

# top cell of the GDS
cell = "cmim_grid"

[[group]]
# every cap_cmim unit of the cell
device = "cmim"
# closed, contacted ptap ring around the grid
ring = "sub"
# rings of dummy units around the grid's edge
dummies = 1
