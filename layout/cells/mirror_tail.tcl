# Cell mirror_tail: tail mirror of one balun with its replica
set route {}

# Draw the parts as the balun draws them
draw_tail_mirror $sizes $parts mirror_tail

# Stack the array under the replica and tie their substrate rings together
pigtail::new_cell mirror_tail
set placed [pigtail::stack_parts mirror_tail {{mirror_tail_array array} {mirror_tail_replica replica}} $route]
lassign $placed array replica
pigtail::bridge_stack $placed {-2.0 2.0} $route

# Ground the array's source tracks through a plate over it, as the balun does
set ground [tail_ground $array $route]

# Join M9's drain to the replica's source, and the mirror gate to the
# replica's drain, on buses beside the parts
set y_bus [pigtail::bus $placed right 0 [concat [pigtail::part_pins $array y] [pigtail::part_pins $replica y]] $route]
set nb_bus [pigtail::bus $placed left 0 [concat [pigtail::part_pins $array nb] [pigtail::part_pins $replica nb]] $route]

# The output and the replica's gate
set s_bus [pigtail::bus $placed right 1 [pigtail::part_pins $array s] $route]
set vref_bus [pigtail::bus $placed left 1 [pigtail::part_pins $replica vref] $route]

# Label the ports on their buses, and ground on the plate
pigtail::label_buses [list nb $nb_bus s $s_bus vref $vref_bus y $y_bus] $route
pigtail::label_box vss metal5 $ground
select clear
