# Cell bias: V-to-I cell and tail reference of one balun
set route {}

# Draw the parts
pigtail::table_device $sizes m9 [dict merge [dict get $parts reference] {name bias_ref nets {g nb d y s vss}}]
pigtail::guard_ring {name bias_ref}

pigtail::table_device $sizes mrep {name bias_replica nets {g vcm d nb s y}}
pigtail::guard_ring {name bias_replica}

# RVI from vss at its lower end to the V-to-I source at its upper end
set bars [dict get $sizes rvi bars]
pigtail::rppd_string [dict merge [dict get $sizes rvi] [list name bias_rvi mode string units $bars]]
pigtail::guard_ring {name bias_rvi}

pigtail::table_device $sizes mvi {name bias_vtoi nets {g ctrl d x s src}}
pigtail::guard_ring {name bias_vtoi}

pigtail::table_mirror $sizes m12 m13 {name bias_mirror nets {ref x out nb source vdd}}
pigtail::guard_ring {name bias_mirror}

# Stack the parts and tie the substrate rings together
pigtail::new_cell bias
set placed [pigtail::stack_parts bias {
    {bias_ref ref} {bias_replica replica} {bias_rvi rvi} {bias_vtoi vtoi} {bias_mirror mirror}
} $route]
foreach part $placed {set part_of([dict get $part instance]) $part}
pigtail::bridge_stack $placed {-2.0 2.0} $route
set ref $part_of(ref)
set replica $part_of(replica)
set rvi $part_of(rvi)
set vtoi $part_of(vtoi)
set mirror $part_of(mirror)

# RVI's two ends
set low_tap t0
set high_tap t$bars

# Short nets on the axis: M9's drain to the replica's source, and the
# V-to-I drain to the mirror's reference
pigtail::spine 0.0 [concat [pigtail::part_pins $ref y] [pigtail::part_pins $replica y]] $route
pigtail::spine 0.0 [concat [pigtail::part_pins $vtoi x] [pigtail::part_pins $mirror x]] $route

# Buses beside the parts
set src_bus [pigtail::bus $placed left 0 [concat [pigtail::part_pins $vtoi src] [pigtail::part_pins $rvi $high_tap]] $route]
set vss_bus [pigtail::bus $placed left 1 [concat [pigtail::part_pins $ref vss] [pigtail::part_pins $rvi $low_tap]] $route]
set ctrl_bus [pigtail::bus $placed left 2 [pigtail::part_pins $vtoi ctrl] $route]
set nb_bus [pigtail::bus $placed right 0 [concat [pigtail::part_pins $mirror nb] \
    [pigtail::part_pins $replica nb] [pigtail::part_pins $ref nb]] $route]
set vdd_bus [pigtail::bus $placed right 1 [pigtail::part_pins $mirror vdd] $route]
set vcm_bus [pigtail::bus $placed right 2 [pigtail::part_pins $replica vcm] $route]

# Label the ports on their buses
pigtail::label_buses [list ctrl $ctrl_bus vcm $vcm_bus nb $nb_bus vdd $vdd_bus vss $vss_bus] $route
select clear
