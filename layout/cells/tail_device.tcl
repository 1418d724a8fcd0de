# Cell tail_device: M8 of one balun in rows of units
set tail [dict merge [dict get $sizes m8] {per_row 4 source_track_w 2.0 track_w 1.2}]
pigtail::device_rows [dict merge $tail {name tail_device nets {g nb d s s vss}}]
pigtail::guard_ring {name tail_device}
