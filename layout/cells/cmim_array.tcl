# Cell cmim_array: input coupling capacitor and a ratioed section
set unit [dict get $sizes cunit]
dict set unit units [dict merge [dict get $sizes cratio] [list c [dict get $sizes ccouple units]]]

# Coupling capacitor c around the ratioed section: group b around group a,
# sharing one centroid, 273 active units in 13 rows of 21
pigtail::cmim_array [dict merge $unit {
    name cmim_array
    map {
        ccccccccccccccccccccc
        ccccccccccccccccccccc
        ccccccccccccccccccccc
        ccccccccccccccccccccc
        ccccccccccccccccccccc
        ccccccccccbcccccccccc
        cccccccccbabccccccccc
        ccccccccccbcccccccccc
        ccccccccccccccccccccc
        ccccccccccccccccccccc
        ccccccccccccccccccccc
        ccccccccccccccccccccc
        ccccccccccccccccccccc
    }
    nets {c {top gate bot in}}
}]
pigtail::guard_ring {name cmim_array}
