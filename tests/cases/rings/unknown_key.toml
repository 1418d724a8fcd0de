# Rule file with a key that the check does not know, which must not be
# passed over

# top cell of the GDS
cell = "pair_load"

[[group]]
device = "nmos"
ring = "sub"
dummy_count = 1
