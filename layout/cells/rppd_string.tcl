# Cell rppd_string: the R-2R ladder legs of the trim DAC
set unit [dict get $sizes rladder]

# Five bits without switches; each LSB leg is one bar
pigtail::rppd_string [dict merge $unit {
    name rppd_string
    mode ladder
    bits 5
}]
pigtail::guard_ring {name rppd_string}
