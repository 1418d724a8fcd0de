# cap_cmim arrays

namespace eval pigtail {
    # Geometry of the kit's cap_cmim generator about the unit centre: the
    # Metal5 bottom plate surrounds the MIM by 0.6 um, and the TopMetal1 top
    # plate (over the Vmim contacts) sits 0.2 um inside the MIM.
    variable cmim_plate_surround 0.6
    variable cmim_top_inset 0.2

    # TopVia1 cut, its Metal5 and TopMetal1 enclosures, and the least
    # TopMetal1 width (TV1.a, TV1.c, TV1.d, TM1.a)
    variable topvia_cut 0.42
    variable topvia_m5 0.1
    variable topvia_tm1 0.42
    variable tm1_min 1.64

    # Routing defaults of an array (um)
    variable cmim_defaults {
        column_gap 0.6
        vertical_w 0.62
        vertical_offset 1.5
        landing_gap 0.4
        track_clear 1.2
        channel_clear 0.5
        strap_gap 1.0
        dummy_net vss
    }
}

# Make (once) a unit cap_cmim from the kit's generator and return its cell.
# One device, no ports, no guard ring (guard 1 would make a cap_rfcmim).
proc pigtail::cmim_cell {w l} {
    return [kit_cell [list cmim $w $l] cap_cmim w $w l $l nx 1 ny 1 doports 0]
}

# Refuse a unit the kit would not draw, or one on which the drawn TopMetal1
# breaks its width rule (the kit's top plate is 0.4 um narrower than the MIM)
# or its space rule (a unit's tab against the plate of its left neighbour)
proc pigtail::cmim_check_unit {params} {
    variable cmim_plate_surround
    variable cmim_top_inset
    variable topvia_cut
    variable topvia_tm1
    variable tm1_min
    set kit [sg13g2::cap_cmim_defaults]
    set tab_half [expr {max($tm1_min, $topvia_cut + 2 * $topvia_tm1) / 2.0}]
    set plate [expr {$tm1_min + 2 * $cmim_top_inset}]
    set spaced [expr {2 * ($tm1_min + [dict get $params vertical_offset] + $tab_half
        - 2 * $cmim_plate_surround - [dict get $params column_gap] - $cmim_top_inset)}]
    foreach key {w l} {
        set value [dict get $params $key]
        set least [dict get $kit ${key}min]
        set reason "the kit's minimum for cap_cmim"
        if {$plate > $least} {
            set least $plate
            set reason "the top plate's TopMetal1 width"
        }
        if {$key eq "w" && $spaced > $least} {
            set least $spaced
            set reason "the TopMetal1 space from a tab to the next unit"
        }
        check_length cmim_array $key $value [format %.3f $least] $reason
        if {$value > [dict get $kit ${key}max] + 1e-9} {
            error "pigtail::cmim_array: $key $value um is above [dict get $kit ${key}max] um, the kit's maximum for cap_cmim"
        }
    }
}

# Map of one group's units in rows of at most most units each, every row
# full; refuses a count that does not fill its rows
proc pigtail::cmim_rows {letter units most} {
    check_count cmim_rows units $units
    set per_row [expr {min($units, $most)}]
    if {$units % $per_row} {
        error "pigtail::cmim_rows: $units units do not fill rows of $per_row"
    }
    return [lrepeat [expr {$units / $per_row}] [string repeat $letter $per_row]]
}

# Groups of a map: letters in first-seen order, bottom row first. D is a
# dummy. Every row must be as long as the first.
proc pigtail::cmim_groups {map} {
    if {[llength $map] == 0} {error "pigtail::cmim_array: map is empty"}
    set width [string length [lindex $map 0]]
    set letters {}
    foreach row $map {
        if {[string length $row] != $width} {
            error "pigtail::cmim_array: map rows differ in length: '$row' against $width"
        }
        foreach letter [split $row ""] {
            if {![string is alpha -strict $letter]} {
                error "pigtail::cmim_array: map holds '$letter'; groups are letters, D a dummy"
            }
            if {$letter ne "D" && [lsearch -exact $letters $letter] < 0} {lappend letters $letter}
        }
    }
    if {[llength $letters] == 0} {error "pigtail::cmim_array: map has no active unit"}
    return $letters
}

# Refuse a map whose groups do not hold the unit counts given
# ({LETTER COUNT ...}, such as the size table's)
proc pigtail::cmim_check_counts {map units} {
    set drawn [dict create]
    foreach letter [split [join $map ""] ""] {
        if {$letter ne "D"} {dict incr drawn $letter}
    }
    foreach letter [lsort -unique [concat [dict keys $drawn] [dict keys $units]]] {
        set want [expr {[dict exists $units $letter] ? [dict get $units $letter] : 0}]
        set got [expr {[dict exists $drawn $letter] ? [dict get $drawn $letter] : 0}]
        if {$want != $got} {
            error "pigtail::cmim_array: map holds $got units of group $letter, units asks for $want"
        }
    }
}

# Top and bottom net of each group: from the nets dict where given,
# LETTER_top and LETTER_bot otherwise
proc pigtail::cmim_nets {letters nets dummy_net} {
    set result [dict create]
    set seen [list $dummy_net]
    foreach letter $letters {
        set top ${letter}_top
        set bot ${letter}_bot
        if {[dict exists $nets $letter]} {
            set given [dict get $nets $letter]
            if {![dict exists $given top] || ![dict exists $given bot]} {
                error "pigtail::cmim_array: nets of group $letter need top and bot"
            }
            set top [dict get $given top]
            set bot [dict get $given bot]
        }
        if {$top eq $dummy_net && $bot eq $dummy_net} {
            error "pigtail::cmim_array: group $letter has both plates on the dummy net $dummy_net"
        }
        foreach net [list $top $bot] {
            # a plate on the dummy net joins the dummy tracks and the ring
            if {$net eq $dummy_net} continue
            if {[lsearch -exact $seen $net] >= 0} {
                error "pigtail::cmim_array: net $net is used twice"
            }
            lappend seen $net
        }
        dict set result $letter [list top $top bot $bot]
    }
    dict for {letter given} $nets {
        if {[lsearch -exact $letters $letter] < 0} {
            error "pigtail::cmim_array: nets name group $letter, which the map does not hold"
        }
    }
    return $result
}

# Array of unit cap_cmim with a ring of dummy units around the map.
#
# params: name, w, l (unit size, um), map (list of strings, bottom row
# first, one letter per unit naming its group, D an extra dummy), optional
# nets {LETTER {top NET bot NET}}, units {LETTER COUNT} that the map must
# hold, and routing keys. Every unit, dummies
# included, has the same wiring: a TopMetal1 tab and TopVia1 down to a
# Metal5 vertical on its left, a Metal5 vertical from its bottom plate on
# its right, both across the whole channel below its row. The channel
# holds one Metal4 track slot for every net: top nets, the dummy net, then
# bottom nets, so that a group's two tracks never run side by side. Top
# tracks leave to the left, bottom tracks to the right; a net's tracks in
# several channels are joined by a Metal5 strap on its side. The dummy
# tracks reach the ring on both sides, so the guard ring joins them.
proc pigtail::cmim_array {params} {
    variable cmim_defaults
    variable cmim_plate_surround
    variable cmim_top_inset
    variable topvia_cut
    variable topvia_m5
    variable topvia_tm1
    variable tm1_min
    set params [take_params cmim_array $cmim_defaults $params {name w l map}]
    set name [dict get $params name]
    set w [dict get $params w]
    set l [dict get $params l]
    set map [dict get $params map]
    cmim_check_unit $params
    set dummy_net [dict get $params dummy_net]
    set nets_given [expr {[dict exists $params nets] ? [dict get $params nets] : {}}]
    set letters [cmim_groups $map]
    if {[dict exists $params units]} {cmim_check_counts $map [dict get $params units]}
    set nets [cmim_nets $letters $nets_given $dummy_net]

    # Grid with the dummy ring around the map
    set rows [list [string repeat D [expr {[string length [lindex $map 0]] + 2}]]]
    foreach row $map {lappend rows "D${row}D"}
    lappend rows [lindex $rows 0]
    set nx [string length [lindex $rows 0]]
    set ny [llength $rows]

    # Track slots from the plate down: tops, the dummy net, bottoms
    set slots {}
    foreach letter $letters {lappend slots [dict get $nets $letter top]}
    lappend slots $dummy_net
    foreach letter $letters {lappend slots [dict get $nets $letter bot]}
    set slots [lsort -unique -command [list pigtail::first_in $slots] $slots]
    set track_w [dict get $params track_w]
    set track_pitch [expr {$track_w + [dict get $params track_space]}]
    set track_clear [dict get $params track_clear]

    # Unit and channel sizes
    set half_x [expr {$w / 2.0 + $cmim_plate_surround}]
    set half_y [expr {$l / 2.0 + $cmim_plate_surround}]
    set tracks_h [expr {[llength $slots] * $track_pitch - [dict get $params track_space]}]
    set reach_h [expr {$track_clear + $tracks_h}]
    set channel_h [expr {$reach_h + [dict get $params channel_clear]}]
    set pitch_x [expr {2 * $half_x + [dict get $params column_gap]}]
    set pitch_y [expr {2 * $half_y + $channel_h}]

    new_cell $name
    set cell [cmim_cell $w $l]

    # Place the units centred on the origin
    set xs {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend xs [snap [expr {($i - ($nx - 1) / 2.0) * $pitch_x}]]
    }
    set ys {}
    for {set j 0} {$j < $ny} {incr j} {
        lappend ys [snap [expr {($j - ($ny - 1) / 2.0) * $pitch_y + $channel_h / 2.0}]]
    }
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set letter [string index [lindex $rows $j] $i]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [lindex $xs $i]um [lindex $ys $j]um
            identify [format "c%d_%d%s" $j $i $letter]

            # check the unit against the geometry assumed here
            lassign [box values] bx1 by1 bx2 by2
            if {abs(($bx2 - $bx1) - 2 * $half_x) > 0.006 || abs(($by2 - $by1) - 2 * $half_y) > 0.006} {
                error "pigtail: cap_cmim unit $cell is [expr {$bx2 - $bx1}] x [expr {$by2 - $by1}] um, expected [expr {2 * $half_x}] x [expr {2 * $half_y}] um"
            }
        }
    }

    # Slot centres below a row's plate edge, and the verticals' offsets
    set slot_y {}
    for {set k 0} {$k < [llength $slots]} {incr k} {
        lappend slot_y [expr {-($track_clear + $track_w / 2.0 + $k * $track_pitch)}]
    }
    set offset [dict get $params vertical_offset]
    set half_v [expr {[dict get $params vertical_w] / 2.0}]
    set landing_gap [dict get $params landing_gap]
    set landing_half [expr {$topvia_cut / 2.0 + $topvia_m5}]
    set landing_y [expr {-($landing_gap + $landing_half)}]
    set tab_half [expr {max($tm1_min, $topvia_cut + 2 * $topvia_tm1) / 2.0}]
    set tab_low [expr {$landing_y - $topvia_cut / 2.0 - $topvia_tm1}]
    set top_plate_edge [expr {$l / 2.0 - $cmim_top_inset}]

    # Wire every unit the same way; note where each net's verticals land
    set spans [dict create]
    for {set j 0} {$j < $ny} {incr j} {
        set edge [expr {[lindex $ys $j] - $half_y}]
        set bottom [expr {$edge - $reach_h}]
        for {set i 0} {$i < $nx} {incr i} {
            set letter [string index [lindex $rows $j] $i]
            set xc [lindex $xs $i]
            if {$letter eq "D"} {
                set top_net $dummy_net
                set bot_net $dummy_net
            } else {
                set top_net [dict get $nets $letter top]
                set bot_net [dict get $nets $letter bot]
            }

            # top plate: TopMetal1 tab, TopVia1, Metal5 vertical on the left
            set xt [expr {$xc - $offset}]
            rect metal6 [expr {$xt - $tab_half}] [expr {[lindex $ys $j] + $top_plate_edge}] \
                [expr {$xt + $tab_half}] [expr {$edge + $tab_low}]
            rect via5 [expr {$xt - $landing_half}] [expr {$edge + $landing_y - $landing_half}] \
                [expr {$xt + $landing_half}] [expr {$edge + $landing_y + $landing_half}]
            rect metal5 [expr {$xt - $half_v}] [expr {$edge - $landing_gap}] \
                [expr {$xt + $half_v}] $bottom

            # bottom plate: Metal5 vertical on the right
            set xb [expr {$xc + $offset}]
            rect metal5 [expr {$xb - $half_v}] [expr {$edge + 0.3}] [expr {$xb + $half_v}] $bottom

            # drop each vertical to its own slot
            foreach net [list $top_net $bot_net] x [list $xt $xb] {
                set k [lsearch -exact $slots $net]
                via via4 $x [expr {$edge + [lindex $slot_y $k]}]
                dict lappend spans [list $net $j] $x
            }
        }
    }
    set array_left [expr {[lindex $xs 0] - $half_x}]
    set array_right [expr {[lindex $xs end] + $half_x}]

    # Straps: top nets on the left, bottom nets on the right, nearest the
    # array for the first group
    set strap_w [dict get $params strap_w]
    set strap_pitch [expr {$strap_w + [dict get $params strap_space]}]
    set strap_gap [dict get $params strap_gap]
    set strap_x [dict create]
    set k 0
    foreach letter $letters {
        set step [expr {$strap_gap + $strap_w / 2.0 + $k * $strap_pitch}]
        dict set strap_x [dict get $nets $letter top] [expr {$array_left - $step}]
        dict set strap_x [dict get $nets $letter bot] [expr {$array_right + $step}]
        incr k
    }
    set strap_room [expr {$strap_gap + [llength $letters] * $strap_pitch}]

    # Ring room
    set ring_gap [dict get $params ring_gap]
    set ring_w [dict get $params ring_w]
    set inner_left [expr {$array_left - $strap_room - $ring_gap}]
    set inner_right [expr {$array_right + $strap_room + $ring_gap}]
    set inner_bottom [expr {[lindex $ys 0] - $half_y - $channel_h - $ring_gap}]
    set inner_top [expr {[lindex $ys end] + $half_y + $ring_gap}]
    set ring_left [expr {$inner_left - $ring_w / 2.0}]
    set ring_right [expr {$inner_right + $ring_w / 2.0}]
    set port_left [expr {$inner_left - $ring_w - [dict get $params port_reach]}]
    set port_right [expr {$inner_right + $ring_w + [dict get $params port_reach]}]

    # Channels of each net, and the one nearest the middle for its port
    set channels [dict create]
    dict for {key x_list} $spans {
        lassign $key net j
        dict lappend channels $net $j
    }
    set middle [expr {($ny - 1) / 2.0}]

    # Draw the tracks; each port track is a pin for the cell that places
    # this one
    set half_t [expr {$track_w / 2.0}]
    set taps {}
    set pins {}
    dict for {key x_list} $spans {
        lassign $key net j
        set yc [expr {[lindex $ys $j] - $half_y + [lindex $slot_y [lsearch -exact $slots $net]]}]
        set first [expr {[tcl::mathfunc::min {*}$x_list] - $half_v}]
        set last [expr {[tcl::mathfunc::max {*}$x_list] + $half_v}]
        if {$net eq $dummy_net} {
            # reach the middle of the ring on both sides, down to a Metal3 pad
            rect metal4 [expr {$ring_left - 0.2}] [expr {$yc - $half_t}] [expr {$ring_right + 0.2}] [expr {$yc + $half_t}]
            foreach x [list $ring_left $ring_right] {
                via via3 $x $yc
                rect metal3 [expr {$x - 0.3}] [expr {$yc - 0.25}] [expr {$x + 0.3}] [expr {$yc + 0.25}]
            }
            lappend taps [list [snap $yc] $track_w]

            # hold the port on the middle row's track: no current flows in it.
            # That track also reaches out past the ring on the right as a
            # pin, for a cell that ties a plate on the dummy net to its own
            # ground; the pin's end clears the ring's via3 cut.
            if {$j == int($middle)} {
                port_label $net metal4 [expr {$ring_left - 0.2}] [expr {$yc - $half_t}] \
                    [expr {$ring_left}] [expr {$yc + $half_t}]
                set reach [expr {$ring_right + 1.2}]
                rect metal4 $ring_right [expr {$yc - $half_t}] $reach [expr {$yc + $half_t}]
                lappend pins [list $net metal4 e [snap [expr {$reach - 1.0}]] [snap [expr {$yc - $half_t}]] \
                    [snap $reach] [snap [expr {$yc + $half_t}]]]
            }
            continue
        }
        set own [lsort -real [dict get $channels $net]]
        set port_row [lindex [lsort -command [list pigtail::nearer $middle] $own] 0]
        set is_top [expr {$net in [lmap letter $letters {dict get $nets $letter top}]}]
        set xs_strap [dict get $strap_x $net]
        if {$is_top} {
            set x1 [expr {$j == $port_row ? $port_left : $xs_strap - $strap_w / 2.0}]
            set x2 $last
        } else {
            set x1 $first
            set x2 [expr {$j == $port_row ? $port_right : $xs_strap + $strap_w / 2.0}]
        }
        rect metal4 $x1 [expr {$yc - $half_t}] $x2 [expr {$yc + $half_t}]
        if {[llength $own] > 1} {via via4 $xs_strap $yc}
        if {$j == $port_row} {
            lappend pins [list $net metal4 [expr {$is_top ? "w" : "e"}] [snap $x1] \
                [snap [expr {$yc - $half_t}]] [snap $x2] [snap [expr {$yc + $half_t}]]]
            set xl [expr {$is_top ? $port_left + 0.2 : $port_right - 0.2}]
            port_label $net metal4 [expr {$xl - 0.1}] [expr {$yc - $half_t}] [expr {$xl + 0.1}] [expr {$yc + $half_t}]
        }
    }

    # Draw the straps over each net's tracks
    dict for {net own} $channels {
        if {$net eq $dummy_net || [llength $own] < 2} continue
        set k [lsearch -exact $slots $net]
        set centres {}
        foreach j $own {
            lappend centres [expr {[lindex $ys $j] - $half_y + [lindex $slot_y $k]}]
        }
        set xs_strap [dict get $strap_x $net]
        rect metal5 [expr {$xs_strap - $strap_w / 2.0}] [expr {[tcl::mathfunc::min {*}$centres] - $half_t}] \
            [expr {$xs_strap + $strap_w / 2.0}] [expr {[tcl::mathfunc::max {*}$centres] + $half_t}]
    }

    # Leave the ring to guard_ring: record where it goes and the dummy
    # tracks it takes
    property pigtail_ring [list sub $inner_left $inner_bottom $inner_right $inner_top $ring_w $dummy_net]
    property pigtail_ring_taps $taps
    property pigtail_pins $pins

    select clear
    return $name
}

# Sort order of two names by their first place in a list
proc pigtail::first_in {list a b} {
    return [expr {[lsearch -exact $list $a] - [lsearch -exact $list $b]}]
}

# Sort order by distance from a middle row, lower row first on a tie
proc pigtail::nearer {middle a b} {
    set da [expr {abs($a - $middle)}]
    set db [expr {abs($b - $middle)}]
    if {$da < $db} {return -1}
    if {$da > $db} {return 1}
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}
