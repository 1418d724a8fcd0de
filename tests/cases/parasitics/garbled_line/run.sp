* planted coupling
* test input for tests/test_parasitics.tcl, which writes it on every run
.include cells.spice
Vin src 0 dc 0 ac 1
Rs src a 1000.0
Rl b 0 1000.0

Xdut a b planted
.control
ac lin 1 1e8 1e8
let mag_a = mag(v(a))
let phase_a_deg = 180 / pi * cph(v(a))
let vb = mag(v(b))
print mag_a phase_a_deg
.endc
.end
