# Cell mirror_tail: tail mirror of one balun's bias cell
set reference [pigtail::common_unit $sizes {m9 m8}]

pigtail::mirror [dict merge $reference [list \
    name mirror_tail \
    ref_units [dict get $sizes m9 units] out_units [dict get $sizes m8 units] \
    nets {ref ref out out source vss}]]
pigtail::guard_ring {name mirror_tail}
