# Cell pair_load: the two active-inductor loads of one balun
set m10 [dict get $sizes m10]
set m11 [dict get $sizes m11]
foreach key {type w l nf units} {
    if {[dict get $m10 $key] ne [dict get $m11 $key]} {
        error "pair_load: M10 and M11 differ in $key"
    }
}

# The load's source is the output, so it takes the inner (drain-side) columns
pigtail::cc_pair [dict merge $m10 {
    name pair_load
    nets {
        A {g gp d outp s vdd}
        B {g gn d outn s vdd}
    }
}]
pigtail::guard_ring {name pair_load}
