# Cell mirror_bias_p: PMOS mirror of one balun's bias cell
set reference [dict get $sizes m12]
set output [dict get $sizes m13]
foreach key {type w l nf} {
    if {[dict get $reference $key] ne [dict get $output $key]} {
        error "mirror_bias_p: M12 and M13 differ in $key"
    }
}
set ratio [expr {[dict get $output units] / [dict get $reference units]}]

pigtail::mirror [dict merge $reference [list \
    name mirror_bias_p ratio $ratio ref_units [dict get $reference units] \
    nets {ref ref out out source vdd}]]
pigtail::guard_ring {name mirror_bias_p}
