# Cell track_hold: track-and-hold of the residual detector
set route {}
set switch_tracks {track_space 1.2 drain_space 1.2}

# Draw the hold capacitor from det_held to vss, its units in a rectangle
set hold [dict get $sizes hch]
set units [dict get $hold units]
set rows [expr {int(sqrt($units))}]
while {$units % $rows != 0} {incr rows -1}
set map [lrepeat $rows [string repeat h [expr {$units / $rows}]]]
pigtail::cmim_array [dict merge [dict remove $hold units] [list \
    name hold_cap map $map units [list h $units] nets {h {top det_held bot vss}}]]
pigtail::guard_ring {name hold_cap}

# Draw the switch halves, their dummies and the clock inverters
pigtail::table_hold_switch $sizes hsn hdn hin hbn [dict merge $switch_tracks {name hold_switch_n}]
pigtail::guard_ring {name hold_switch_n}
pigtail::table_hold_switch $sizes hsp hdp hip hbp [dict merge $switch_tracks {name hold_switch_p}]
pigtail::guard_ring {name hold_switch_p}

# Stack the parts and tie the substrate rings together
pigtail::new_cell track_hold
set placed [pigtail::stack_parts track_hold {
    {hold_cap cap} {hold_switch_n switch_n} {hold_switch_p switch_p}
} $route]
foreach part $placed {set part_of([dict get $part instance]) $part}
pigtail::bridge_stack $placed {-2.0 2.0} $route
set cap $part_of(cap)
set switches [list $part_of(switch_n) $part_of(switch_p)]

# Held node alone on the left, where the capacitor's top plate leaves,
# so that no clock run crosses its bus
set held_bus [pigtail::bus $placed left 0 [concat [pigtail::parts_pins $switches det_held] \
    [pigtail::part_pins $cap det_held]] $route]

# Input, supplies and the clocks on the right, the clocks outermost
set input_bus [pigtail::bus $placed right 0 [pigtail::parts_pins $switches det_out] $route]
set vss_bus [pigtail::bus $placed right 1 [concat [pigtail::parts_pins $switches vss] \
    [pigtail::part_pins $cap vss]] $route]
set vdd_bus [pigtail::bus $placed right 2 [pigtail::parts_pins $switches vdd] $route]
set sample_bus [pigtail::bus $placed right 3 [pigtail::parts_pins $switches sample] $route]
pigtail::bus $placed right 4 [pigtail::parts_pins $switches sample_n] $route
pigtail::bus $placed right 5 [pigtail::parts_pins $switches sample_d] $route

# Label the ports on their buses
pigtail::label_buses [list det_out $input_bus sample $sample_bus det_held $held_bus \
    vdd $vdd_bus vss $vss_bus] $route
select clear
