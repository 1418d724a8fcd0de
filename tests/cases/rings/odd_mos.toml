# Rings and dummies of the small nmos rows that odd_rows.py draws

# top cell of the GDS
cell = "odd_row"

[[group]]
device = "nmos"
ring = "sub"
dummies = 1
