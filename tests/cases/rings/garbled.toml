# Garbled rule file for the rings check tests

cell = "pair_load
[[group]
device = nmos
