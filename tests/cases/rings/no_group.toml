# Rule file that names a cell and no group

cell = "pair_load"
