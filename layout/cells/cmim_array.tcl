# Cell cmim_array: input coupling capacitor and a ratioed section
set unit [dict get $sizes cunit]

# Coupling capacitor c (127 units) around a ratio of 4: group b (4 units)
# around group a (1 unit), sharing one centroid
pigtail::cmim_array [dict merge $unit {
    name cmim_array
    map {
        ccccccccccc
        ccccccccccc
        ccccccccccc
        ccccccccccc
        cccccbccccc
        ccccbabcccc
        cccccbccccc
        ccccccccccc
        ccccccccccc
        ccccccccccc
        ccccccccccc
        ccccccccccc
    }
    nets {c {top gate bot in}}
}]
pigtail::guard_ring {name cmim_array}
