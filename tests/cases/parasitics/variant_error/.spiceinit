* test input for tests/test_parasitics.tcl, which writes it on every run
set num_threads=1
