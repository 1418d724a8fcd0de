# Cell quad_core: M4 and M6 of one balun
set unit [pigtail::common_unit $sizes {m4 m6} {type w l nf units}]

pigtail::quad [dict merge $unit [dict get $parts main] {
    name quad_core
    nets {
        A {g in   d outn s s}
        B {g vref d outp s s}
    }
}]
pigtail::guard_ring {name quad_core}
