* Mirror ratio of the tail and bias mirrors at the tile's operating point
* The bias mirror hands its current to the tail mirror's replica, as the
* bias cell hands it to the balun: it enters the replica's drain nb, which
* gives the gate of M9 and M8, and M9 sits under the replica on y. The
* replica's gate is at the input common mode. The tail mirror's output is
* the tail node of quad_core, whose gates sit at the input common mode and
* drains at the output common mode. Baux stands in for the auxiliary pair
* M5 and M7, which shares the tail node and takes aux_share of the tail
* current. The current into the bias mirror is the extracted balun's V-to-I
* current at tt, 144 uA, which gives its 2.3 mA tail (signoff sim
* signoff/vva.toml balun, 2026-12-23); the auxiliary share is the sizing
* study's balun at tt, M5 and M7 0.361 mA of 2.374 mA (tclsh
* sizing/gmid_check.tcl, 2026-12-23).
* The replica's saturation voltage is read from a probe device of the
* replica's size, held at the replica's terminal voltages; the probe
* stands in the bench only and carries no current of the cells.
* tests/test_mirror_figures.tcl fails when the drawn ratios differ from
* the size table.

.param tail_ratio = 8
.param bias_ratio = 2
.param bias_ref = 144u
.param vcm_in = {0.667 * vdd}
.param vcm_out = {0.545 * vdd}
.param aux_share = 0.152

Xbias bias_ref bias_out vdd mirror_bias_p
Vbias_meter bias_out nb 0
Xtail nb tail_out vcm y vss mirror_tail
Vtail_meter tail_node tail_out 0
Xquad outn outp vcm vcm tail_node vss quad_core

Vss vss 0 0
Vdd vdd 0 {vdd}
Ibias bias_ref 0 {bias_ref}
Vcm vcm 0 {vcm_in}
Vouta outn 0 {vcm_out}
Voutb outp 0 {vcm_out}
Baux vdd tail_node I = {aux_share / (1 - aux_share)} * (-i(vouta) - i(voutb))

* Probe of the replica's size at the replica's terminal voltages
Eprobe_d probe_d 0 nb 0 1
Eprobe_g probe_g 0 vcm 0 1
Eprobe_s probe_s 0 y 0 1
Xprobe probe_d probe_g probe_s 0 sg13_lv_nmos w=104u l=0.13u ng=26

* Carry the drawn ratios into the control block
Vtail_ratio tail_ratio 0 {tail_ratio}
Vbias_ratio bias_ratio 0 {bias_ratio}

.control
op
print all > nodes.txt

* ratio of each mirror from its measured input and output
let tail_gain = i(vtail_meter) / i(vbias_meter)
let bias_gain = i(vbias_meter) / (@ibias[dc])
let tail_error_pct = (tail_gain / v(tail_ratio) - 1) * 100
let bias_error_pct = (bias_gain / v(bias_ratio) - 1) * 100
let ratio_error_pct = abs(tail_error_pct)
print ratio_error_pct
let ratio_error_pct = abs(bias_error_pct)
print ratio_error_pct

* drains of M8 and M9, and the replica over its saturation voltage
let tail_node_v = v(tail_node)
let m9_drain_v = v(y)
let mirror_gate_v = v(nb)
let replica_margin_mv = (v(nb) - v(y) - @n.xprobe.nsg13_lv_nmos[vdss]) * 1000
print tail_gain bias_gain tail_error_pct bias_error_pct tail_node_v m9_drain_v mirror_gate_v replica_margin_mv
.endc
.end
