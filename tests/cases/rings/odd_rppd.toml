# Rings and dummies of the small rppd rows that odd_rows.py draws

# top cell of the GDS
cell = "odd_row"

[[group]]
device = "rppd"
ring = "sub"
dummies = 1
