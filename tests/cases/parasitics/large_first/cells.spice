* test input for tests/test_parasitics.tcl, which writes it on every run
.subckt planted a b c
Ra a a__1 1.0
Rb b__1 b 1.0
Cw0 a__1 b__1 1e-12
Cw1 a__1 c 0.3e-12
.ends planted
