# Cell mirror_bias_p: PMOS mirror of one balun's bias cell
pigtail::table_mirror $sizes m12 m13 {name mirror_bias_p nets {ref ref out out source vdd}}
pigtail::guard_ring {name mirror_bias_p}
