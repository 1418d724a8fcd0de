# Rule file with groups and no cell

[[group]]
device = "nmos"
ring = "sub"
dummies = 1
