# Track widths and shared drawings of the tile's parts
# The tile's cells and the test cells of the same parts read these, so
# that a test cell is drawn as the tile draws it. Widths in um.

set parts [dict create]

# Main and auxiliary pairs carry the tail current on their source tracks
dict set parts main {track_w 0.8 source_track_w 2.0 drain_space 1.2 track_space 1.2}
dict set parts aux {track_w 0.8 source_track_w 2.0 track_space 1.2}
dict set parts load {track_w 0.8 drain_space 1.2 track_space 1.2}

# M9 and M8 in one mirror array of two rows, each row with M9's unit in the
# middle; M8 carries the tail current on both its source and drain tracks
dict set parts tail {row_count 2 source_track_w 2.0 track_w 1.2 source_strips 1}

# Replica of the main device, drawn from the main pair's unit
dict set parts replica {track_w 0.8 track_space 1.2}

# Trim DAC switches in two rows, each beside its n-well tie (LU.a): the
# termination and low bits in one, the high bits in the other
dict set parts switches {rows {{t 0 1} {2 3 4}}}

# Draw the tail mirror of one balun as two parts: ${prefix}_array holds M9
# and M8 in one ratioed mirror array, and ${prefix}_replica the replica of
# the main device, from the main pair's unit. The replica's drain nb gives
# the mirror gate, its gate sits at vref and its source y on M9's drain.
# The balun and the test cell mirror_tail both draw it with this call.
proc draw_tail_mirror {sizes parts prefix} {
    set unit [dict merge [dict get $parts tail] [list name ${prefix}_array \
        nets {ref y out s source vss gate nb}]]
    pigtail::table_mirror $sizes m9 m8 $unit
    pigtail::guard_ring [list name ${prefix}_array]
    pigtail::table_device $sizes mrep [dict merge [dict get $parts replica] [list name ${prefix}_replica \
        nets {g vref d nb s y}]]
    pigtail::guard_ring [list name ${prefix}_replica]
    return [list ${prefix}_array ${prefix}_replica]
}

# Ground the tail mirror's array through a Metal5 plate over it, risen onto
# every source track at 3 um steps, so that each unit's source current
# leaves its track within a few um; returns the port box in the plate's
# middle
proc tail_ground {array route} {
    set xs [pigtail::plate_xs $array 1.0]
    lassign [pigtail::spine $xs [pigtail::part_pins $array vss] $route] low high
    set middle [expr {($low + $high) / 2.0}]
    return [list -0.3 [expr {$middle - 0.3}] 0.3 [expr {$middle + 0.3}]]
}
