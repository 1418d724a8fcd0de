* test input for tests/test_parasitics.tcl, which writes it on every run
* planted extraction
.subckt planted a b
Ra a a__1 1.0
Rb b__1 b 1.0
Cw0 a__1 b__1 1e-12
Cw1 b__1 0 0.5e-12
.ends planted
