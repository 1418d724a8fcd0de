* balun: phase error and balance of one balun with its bias cell
* The gates are driven straight from a 50 ohm source at the common mode,
* and the reference gates sit on an ideal source, so that only the balun
* and its bias cell are judged. The common mode is 2/3 of vdd, as the size
* table's divider gives it (one rppd bar over two). The control is at full
* scale, 0.7 V at 1.2 V and ratiometric. Each output carries the
* specification's 200 fF plus the 70 fF that the sizing study allows for
* the detector input and the tile's wiring.

.param vcm = {2 / 3 * vdd}
.param vctl = {0.7 * vdd / 1.2}
.param cload = 270f

Xbalun g vcm outp outn nb vdd vss balun
Xbias ctl ib vddb vss bias
Vref_meter ib nb 0

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vctl ctl 0 {vctl}
Vsrc src 0 dc {vcm} ac 1
Rsrc src g 50
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.control
* supply and tail: the bias cell, on its own supply, hands the balun its
* reference current through Vref_meter into the replica and M9, so all
* that the balun draws from vdd is M8's tail current
op
let ref_ma = i(vref_meter) * 1000
let tail_ma = -i(vdd) * 1000
let idd_ma = -(i(vdd) + i(vddb)) * 1000
let tail_ratio_error_pct = (tail_ma / (8 * ref_ma) - 1) * 100
print idd_ma tail_ma ref_ma tail_ratio_error_pct

* gain from the gates, imbalance and phase at 1 GHz
ac lin 1 1e9 1e9
let gain_p_db = db(v(outp) / v(g))
let gain_n_db = db(v(outn) / v(g))
let imbalance_db = gain_p_db - gain_n_db
let phase_raw = 180 / pi * (cph(v(outp)) - cph(v(outn))) - 180
let phase_signed_deg = phase_raw - 360 * floor((phase_raw + 180) / 360)
let phase_error_deg = abs(phase_signed_deg)
print gain_p_db gain_n_db imbalance_db phase_signed_deg phase_error_deg
.endc
.end
