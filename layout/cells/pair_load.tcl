# Cell pair_load: the two active-inductor loads of one balun
set unit [pigtail::common_unit $sizes {m10 m11} {type w l nf units}]

# The load's source is the output, so it takes the inner (drain-side) columns
pigtail::cc_pair [dict merge $unit [dict get $parts load] {
    name pair_load
    nets {
        A {g gp d outp s vdd}
        B {g gn d outn s vdd}
    }
}]
pigtail::guard_ring {name pair_load}
