# Cell bias: V-to-I cell and PMOS mirror of one balun, handing the balun
# its tail reference current at ib
set route {}

# Draw the parts
set bars [dict get $sizes rvi bars]
pigtail::rppd_string [dict merge [dict get $sizes rvi] [list name bias_rvi mode string units $bars]]
pigtail::guard_ring {name bias_rvi}

pigtail::table_device $sizes mvi {name bias_vtoi nets {g ctrl d x s src}}
pigtail::guard_ring {name bias_vtoi}

pigtail::table_mirror $sizes m12 m13 {name bias_mirror nets {ref x out ib source vdd}}
pigtail::guard_ring {name bias_mirror}

# Stack the parts and tie the substrate rings together
pigtail::new_cell bias
set placed [pigtail::stack_parts bias {{bias_rvi rvi} {bias_vtoi vtoi} {bias_mirror mirror}} $route]
foreach part $placed {set part_of([dict get $part instance]) $part}
pigtail::bridge_stack $placed {-2.0 2.0} $route
set rvi $part_of(rvi)
set vtoi $part_of(vtoi)
set mirror $part_of(mirror)

# RVI's two ends
set low_tap t0
set high_tap t$bars

# Ground: RVI's low end to its substrate ring, which the ring bridges
# carry to the V-to-I device's ring
pigtail::tie_pin_to_ring $rvi [lindex [pigtail::part_pins $rvi $low_tap] 0]

# The V-to-I drain to the mirror's reference, on the axis
pigtail::spine 0.0 [concat [pigtail::part_pins $vtoi x] [pigtail::part_pins $mirror x]] $route

# Buses beside the parts
set src_bus [pigtail::bus $placed left 0 [concat [pigtail::part_pins $vtoi src] [pigtail::part_pins $rvi $high_tap]] $route]
set vss_bus [pigtail::bus $placed left 1 [pigtail::part_pins $rvi $low_tap] $route]
set ctrl_bus [pigtail::bus $placed left 2 [pigtail::part_pins $vtoi ctrl] $route]
set ib_bus [pigtail::bus $placed right 0 [pigtail::part_pins $mirror ib] $route]
set vdd_bus [pigtail::bus $placed right 1 [pigtail::part_pins $mirror vdd] $route]

# Label the ports on their buses
pigtail::label_buses [list ctrl $ctrl_bus ib $ib_bus vdd $vdd_bus vss $vss_bus] $route
select clear
