# Rule file whose group is a list of words instead of a table

cell = "pair_load"
group = ["nmos", "sub"]
