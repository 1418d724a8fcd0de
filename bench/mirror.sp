* Mirror ratio of the tail and bias mirrors
* Each output is held at its reference's voltage, so that only the layout
* separates the two sides. The drawn ratios are those of sizing/sizes.tcl;
* tests/test_mirror_figures.tcl fails when they differ.

.param tail_ratio = 8
.param tail_ref = 250u
.param bias_ratio = 2
.param bias_ref = 125u

Xtail tail_ref tail_out vss mirror_tail
Xbias bias_ref bias_out vdd mirror_bias_p

Vss vss 0 0
Vdd vdd 0 {vdd}
Itail vdd tail_ref {tail_ref}
Etail tail_out 0 tail_ref 0 1
Ibias bias_ref 0 {bias_ref}
Ebias bias_out 0 bias_ref 0 1

* Carry the drawn ratios into the control block
Vtail_ratio tail_ratio 0 {tail_ratio}
Vbias_ratio bias_ratio 0 {bias_ratio}

.control
op
let tail_gain = abs(i(etail)) / (@itail[dc])
let bias_gain = abs(i(ebias)) / (@ibias[dc])
let tail_error_pct = (tail_gain / v(tail_ratio) - 1) * 100
let bias_error_pct = (bias_gain / v(bias_ratio) - 1) * 100
let ratio_error_pct = abs(tail_error_pct)
print ratio_error_pct
let ratio_error_pct = abs(bias_error_pct)
print ratio_error_pct
print tail_gain bias_gain tail_error_pct bias_error_pct
.endc
.end
