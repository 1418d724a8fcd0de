* string: resistance of the termination and the LSB leg in series
* Every other leg is left open, so that the only path from b0 to term is
* the two unit bars between them.

.param itest = 10u

Xdut term b0 b1 b2 b3 b4 out vss rppd_string

Vss vss 0 0
Vterm term 0 {0.64 * vdd / 1.2}
Itest 0 b0 {itest}
Vcurrent current 0 {itest}

.control
op
let unit_ohm = (v(b0) - v(term)) / v(current) / 2
print unit_ohm
.endc
.end
