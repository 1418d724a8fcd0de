# Cell mirror_tail: tail mirror of one balun's bias cell
set reference [pigtail::common_unit $sizes {m9 m8}]
set ratio [expr {[dict get $sizes m8 units] / [dict get $reference units]}]

pigtail::mirror [dict merge $reference [list \
    name mirror_tail ratio $ratio ref_units [dict get $reference units] \
    nets {ref ref out out source vss}]]
pigtail::guard_ring {name mirror_tail}
