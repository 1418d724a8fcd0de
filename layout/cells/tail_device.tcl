# Cell tail_device: M8 of one balun in rows of units
set tail [dict merge [dict get $sizes m8] [dict get $parts tail]]
pigtail::device_rows [dict merge $tail {name tail_device nets {g nb d s s vss}}]
pigtail::guard_ring {name tail_device}
