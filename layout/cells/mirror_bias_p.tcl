# Cell mirror_bias_p: PMOS mirror of one balun's bias cell
set reference [pigtail::common_unit $sizes {m12 m13}]

pigtail::mirror [dict merge $reference [list \
    name mirror_bias_p \
    ref_units [dict get $sizes m12 units] out_units [dict get $sizes m13 units] \
    nets {ref ref out out source vdd}]]
pigtail::guard_ring {name mirror_bias_p}
