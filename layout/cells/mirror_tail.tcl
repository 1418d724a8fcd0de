# Cell mirror_tail: tail mirror of one balun's bias cell
pigtail::table_mirror $sizes m9 m8 {name mirror_tail nets {ref ref out out source vss}}
pigtail::guard_ring {name mirror_tail}
