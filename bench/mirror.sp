* Mirror ratio of the tail and bias mirrors at the tile's operating point
* The bias mirror feeds the tail mirror's diode-connected reference; the
* bias cell's replica device above M9 is not in the test cell yet. The
* tail mirror's output is the tail node of quad_core, whose gates sit at the
* input common mode and drains at the output common mode. Baux stands in for
* the auxiliary pair M5 and M7, which shares the tail node and the gate
* voltages and takes aux_share of the tail current. The figures are the
* sizing study's balun at tt: 142 uA into the bias mirror, M5 and M7
* 0.314 mA of 2.309 mA, M4 and M6 0.998 mA each.
* tests/test_mirror_figures.tcl fails when the drawn ratios differ from
* the size table.

.param tail_ratio = 8
.param bias_ratio = 2
.param bias_ref = 142u
.param vcm_in = {0.667 * vdd}
.param vcm_out = {0.545 * vdd}
.param aux_share = 0.136

Xbias bias_ref bias_out vdd mirror_bias_p
Vbias_meter bias_out tail_ref 0
Xtail tail_ref tail_out vss mirror_tail
Vtail_meter tail_node tail_out 0
Xquad outn outp in vref tail_node vss quad_core

Vss vss 0 0
Vdd vdd 0 {vdd}
Ibias bias_ref 0 {bias_ref}
Vin in 0 {vcm_in}
Vref vref 0 {vcm_in}
Vouta outn 0 {vcm_out}
Voutb outp 0 {vcm_out}
Baux vdd tail_node I = {aux_share / (1 - aux_share)} * (-i(vouta) - i(voutb))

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
let tail_node_v = v(tail_node)
let tail_gate_v = v(tail_ref)
print tail_gain bias_gain tail_error_pct bias_error_pct tail_node_v tail_gate_v
.endc
.end
