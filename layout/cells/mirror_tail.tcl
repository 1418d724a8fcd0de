# Cell mirror_tail: tail mirror of one balun's bias cell
set reference [dict get $sizes m9]
set output [dict get $sizes m8]
foreach key {type w l nf} {
    if {[dict get $reference $key] ne [dict get $output $key]} {
        error "mirror_tail: M9 and M8 differ in $key"
    }
}
set ratio [expr {[dict get $output units] / [dict get $reference units]}]

pigtail::mirror [dict merge $reference [list \
    name mirror_tail ratio $ratio ref_units [dict get $reference units] \
    nets {ref ref out out source vss}]]
pigtail::guard_ring {name mirror_tail}
