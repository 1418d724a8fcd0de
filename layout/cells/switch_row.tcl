# Cell switch_row: the trim DAC's PMOS switch halves and bit inverters
pigtail::table_switch_row $sizes msp mip [dict merge [dict get $parts switches] {name switch_row}]
pigtail::guard_ring {name switch_row}
