# Cell quad_core: M4 and M6 of one balun
set m4 [dict get $sizes m4]
set m6 [dict get $sizes m6]
foreach key {type w l nf units} {
    if {[dict get $m4 $key] ne [dict get $m6 $key]} {
        error "quad_core: M4 and M6 differ in $key"
    }
}

pigtail::quad [dict merge $m4 {
    name quad_core
    nets {
        A {g in   d outn s s}
        B {g vref d outp s s}
    }
}]
pigtail::guard_ring {name quad_core}
