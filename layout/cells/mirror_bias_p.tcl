# Cell mirror_bias_p: PMOS mirror of one balun's bias cell
set reference [pigtail::common_unit $sizes {m12 m13}]
set ratio [expr {[dict get $sizes m13 units] / [dict get $reference units]}]

pigtail::mirror [dict merge $reference [list \
    name mirror_bias_p ratio $ratio ref_units [dict get $reference units] \
    nets {ref ref out out source vdd}]]
pigtail::guard_ring {name mirror_bias_p}
