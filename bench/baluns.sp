* baluns: the tile's two extracted baluns at maximum gain
* Both baluns and their bias cells are wired as the tile wires them, with
* crossed outputs, behind the input network. VB5 sits on an ideal source at
* 0.7 V at 1.2 V (code 16 of the trim DAC), and vctrl is ratiometric and
* held at 0 V, so balun B is off. Each output carries the specification's
* 200 fF plus the 70 fF that the sizing study allows for the detector input
* and the tile's own wiring; the baluns' wiring comes from their extraction.

.param cload = 270f
.param vb5_level = {0.7 * vdd / 1.2}

XN in g vcm vdd vss input_bias
XA g vcm outp outn nba vdd vss balun
XB g vcm outn outp nbb vdd vss balun
XBA vb5 nba vdd vss bias
XBB vctrl nbb vdd vss bias

Vdd vdd 0 {vdd}
Vss vss 0 0
Vb5 vb5 0 {vb5_level}
Vvctrl vctrl 0 0
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.control
* gain and bandwidth of each output, against the passband's peak
op
ac dec 40 1e7 2e10
let gain_p = db(v(outp) / v(in))
let gain_n = db(v(outn) / v(in))
meas ac gp find gain_p at=1e9
meas ac gn find gain_n at=1e9
meas ac peak_p max gain_p
meas ac peak_n max gain_n
let drop_p = gain_p - peak_p
let drop_n = gain_n - peak_n
meas ac bw_p when drop_p=-3 fall=last
meas ac bw_n when drop_n=-3 fall=last
let gain_max_db = (gp + gn - abs(gp - gn)) / 2
let bw_ghz = (bw_p + bw_n - abs(bw_p - bw_n)) / 2e9
let imbalance_db = gp - gn
print gain_max_db bw_ghz imbalance_db

* phase of outp against outn at 1 GHz
ac lin 1 1e9 1e9
let phase_raw = 180 / pi * (cph(v(outp)) - cph(v(outn))) - 180
let phase_signed_deg = phase_raw - 360 * floor((phase_raw + 180) / 360)
let phase_error_deg = abs(phase_signed_deg)
print phase_signed_deg phase_error_deg
.endc
.end
