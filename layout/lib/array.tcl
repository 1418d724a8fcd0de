# Matched arrays: pair, quad and mirror

# Matched array: the engine behind the pair, the quad and the mirror
#
# params: name type w l nf rows devices, and optional routing keys.
# rows is a list of strings such as "DABBAD" (bottom row first). Every row
# has its own source track group on one side and its own drain and gate
# group on the other; odd rows are flipped, so that rows 0 and 1 face each
# other with their drain and gate groups. devices maps each letter to
# {g NET d NET s NET}. Tracks of one net in different groups are joined by
# Metal4 straps at both ends.
#
# Seen from its row, a signal group holds the drain tracks first, then a
# space of shield_space, then the gate tracks, so that no gate track lies
# beside a drain track. Every riser stops at its own track. Odd rows take
# each group's tracks in the reverse order, so that in an array of an even
# row count every device sees the same riser lengths over its units. With
# an odd row count every riser instead runs to the far edge of its part of
# the group, which keeps that balance; riser_span 0 stops every riser at
# its own track all the same, for a row whose nearest tracks must not run
# beside long risers of the other nets. With tied_down, a device whose
# drain and source are one net takes its drain down to its source track.
proc pigtail::matched_array {params} {
    set params [with_defaults $params]
    set name [dict get $params name]
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set rows [dict get $params rows]
    set devices [dict get $params devices]
    check_rows $rows $devices

    new_cell $name

    set active [unit_geometry $w $l $nf]
    set dummy_geo [unit_geometry $w $l [dict get $params dummy_nf]]
    set unit_h [expr {[lindex [dict get $active gate_bar] 1] - [lindex [dict get $active source_bar] 0]}]
    set group_gap [dict get $params group_gap]
    set space [dict get $params track_space]
    set shield [dict get $params shield_space]

    # Groups bottom to top: S0 R0 T0 T1 R1 S1 S2 R2 T2 ...; a flipped row
    # has its groups below it, so its outward order is drawn downwards
    set nrows [llength $rows]
    set span_parts [expr {$nrows % 2}]
    if {[dict exists $params riser_span]} {set span_parts [dict get $params riser_span]}
    set tied_down [expr {[dict exists $params tied_down] && [dict get $params tied_down]}]
    set stack {}
    for {set r 0} {$r < $nrows} {incr r} {
        set row [list [lindex $rows $r]]
        lassign [signal_nets $row $devices $tied_down] drains gates
        set sources [source_nets $row $devices]
        if {$r % 2} {
            set drains [lreverse $drains]
            set gates [lreverse $gates]
            set sources [lreverse $sources]
        }
        set source [list source [list [list sources $sources]] [dict get $params source_track_w] $r]
        set signal [list signal [list [list drains $drains] [list gates $gates]] [dict get $params track_w] $r]
        if {$r % 2 == 0} {
            lappend stack $source [list row $r] $signal
        } else {
            lappend stack $signal [list row $r] $source
        }
    }

    # Assign heights. Each group is a list of parts (drains and gates, or
    # sources), outward from its row; parts are kept apart by shield_space.
    set y 0.0
    set groups {}
    set row_y {}
    foreach item $stack {
        if {[lindex $item 0] eq "row"} {
            set r [lindex $item 1]
            if {$r % 2 == 0} {
                lappend row_y [expr {$y - [lindex [dict get $active source_bar] 0]}]
            } else {
                lappend row_y [expr {$y + [lindex [dict get $active gate_bar] 1]}]
            }
            set y [expr {$y + $unit_h + $group_gap}]
            continue
        }
        lassign $item kind parts tw r
        set outward_up [expr {($kind eq "signal") == ($r % 2 == 0)}]
        set parts [lmap part $parts {if {[llength [lindex $part 1]] == 0} continue; set part}]
        if {!$outward_up} {
            set parts [lreverse [lmap part $parts {list [lindex $part 0] [lreverse [lindex $part 1]]}]]
        }
        set bottom $y
        set nets {}
        set centres {}
        set part_edges {}
        set first 1
        foreach part $parts {
            lassign $part role part_nets
            if {!$first} {set y [expr {$y - $space + $shield}]}
            set first 0
            set gap [expr {$role eq "drains" ? [dict get $params drain_space] : $space}]
            set low $y
            foreach net $part_nets {
                lappend nets $net
                lappend centres [expr {$y + $tw / 2.0}]
                set y [expr {$y + $tw + $gap}]
            }
            set y [expr {$y - $gap + $space}]
            lappend part_edges [list $role $part_nets $low [expr {$y - $space}]]
        }
        set top [expr {$y - $space}]
        lappend groups [dict create kind $kind nets $nets row $r \
            bottom $bottom top $top centres $centres width $tw \
            up $outward_up parts $part_edges]
        set y [expr {$top + $group_gap}]
    }
    set stack_top [expr {$y - $group_gap}]

    # Place the rows
    set placed_rows {}
    for {set r 0} {$r < $nrows} {incr r} {
        lappend placed_rows [place_row $params [lindex $rows $r] [lindex $row_y $r] [expr {$r % 2}] $r]
    }

    # Horizontal extent of the devices
    set xmin 1e9
    set xmax -1e9
    foreach placed $placed_rows {
        foreach unit $placed {
            lassign $unit letter xc is_dummy
            set half [dict get [expr {$is_dummy ? $dummy_geo : $active}] half_width]
            set xmin [expr {min($xmin, $xc - $half)}]
            set xmax [expr {max($xmax, $xc + $half)}]
        }
    }

    # Straps join a net's tracks in different groups, one at each end,
    # outwards in blocks of sources, gates and drains with shield_space
    # between blocks. Each block is mirrored at the right end, so that the
    # nets of a block see the same neighbours over both ends.
    set strap_w [dict get $params strap_w]
    set strap_space [dict get $params strap_space]
    set ring_gap [dict get $params ring_gap]
    set strap_x [dict create]
    set offset $ring_gap
    set first 1
    foreach block [strap_blocks $groups] {
        if {!$first} {set offset [expr {$offset - $strap_space + $shield}]}
        set first 0
        set offsets {}
        foreach net $block {
            lappend offsets [expr {$offset + $strap_w / 2.0}]
            set offset [expr {$offset + $strap_w + $strap_space}]
        }
        foreach net $block left $offsets right [lreverse $offsets] {
            dict set strap_x $net [list [expr {$xmin - $left}] [expr {$xmax + $right}]]
        }
    }
    set strap_room [expr {[dict size $strap_x] ? $offset - $strap_space - $ring_gap : 0.0}]
    set inner_left [expr {$xmin - $ring_gap - $strap_room}]
    set inner_right [expr {$xmax + $ring_gap + $strap_room}]
    set inner_bottom [expr {-$ring_gap}]
    set inner_top [expr {$stack_top + $ring_gap}]
    set ring_w [dict get $params ring_w]
    set track_left [expr {$inner_left - $ring_w - [dict get $params port_reach]}]
    set track_right [expr {$inner_right + $ring_w + [dict get $params port_reach]}]

    # Place ports on the centre line, or where balanced nets see equal tracks
    set port_x [balanced_ports $params $placed_rows $groups $row_y]

    # Draw tracks, with a label on each net's first track; note every
    # track as a pin for the cell that places this one
    set labelled {}
    set pins {}
    foreach group $groups {
        foreach net [dict get $group nets] centre [dict get $group centres] {
            set half [expr {[dict get $group width] / 2.0}]
            set y1 [expr {$centre - $half}]
            set y2 [expr {$centre + $half}]
            rect metal3 $track_left $y1 $track_right $y2
            lappend pins [list $net metal3 h [snap $track_left] [snap $y1] [snap $track_right] [snap $y2]]
            if {[dict exists $strap_x $net]} {
                foreach xs [dict get $strap_x $net] {
                    via via3 $xs $centre
                }
            }
            if {[lsearch -exact $labelled $net] < 0} {
                lappend labelled $net
                set x [expr {[dict exists $port_x $net] ? [dict get $port_x $net] : 0.0}]
                port_label $net metal3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
            }
        }
    }

    # Draw straps on Metal4 over the span of each net's tracks
    dict for {net xs} $strap_x {
        set ys {}
        foreach group $groups {
            set i [lsearch -exact [dict get $group nets] $net]
            if {$i >= 0} {lappend ys [lindex [dict get $group centres] $i]}
        }
        set half_strap [expr {$strap_w / 2.0}]
        foreach xs $xs {
            rect metal4 [expr {$xs - $half_strap}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
                [expr {$xs + $half_strap}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        }
    }

    # Route every unit to its own row's groups
    for {set r 0} {$r < $nrows} {incr r} {
        set flip [expr {$r % 2}]
        set origin [lindex $row_y $r]
        foreach group $groups {
            if {[dict get $group row] == $r} {
                set own([dict get $group kind]) $group
            }
        }
        foreach unit [lindex $placed_rows $r] {
            lassign $unit letter xc is_dummy
            if {$is_dummy} {
                # reach the middle of the ring on this unit's side
                set reach [expr {$ring_w / 2.0}]
                set side [expr {$xc < 0 ? $inner_left - $reach : $inner_right + $reach}]
                route_dummy $dummy_geo $xc $origin $flip $side
                continue
            }
            route_unit $active $xc $origin $flip [dict get $devices $letter] \
                $own(signal) $own(source) $span_parts [dict get $params source_strips] $tied_down
        }
    }

    # Leave the ring to guard_ring: record where it goes
    set ring_kind [expr {[dict get $params type] eq "nmos" ? "sub" : "nwell"}]
    set bulk_net [expr {$ring_kind eq "sub" ? "vss" : "vdd"}]
    if {[dict exists $params bulk]} {set bulk_net [dict get $params bulk]}
    property pigtail_ring [list $ring_kind $inner_left $inner_bottom $inner_right $inner_top $ring_w $bulk_net]

    # Tracks of the ring's own net are tied to the ring where they cross it
    set taps {}
    foreach group $groups {
        foreach net [dict get $group nets] centre [dict get $group centres] {
            if {$net eq $bulk_net} {lappend taps [list $centre [dict get $group width]]}
        }
    }
    property pigtail_ring_taps $taps
    property pigtail_pins $pins
    property pigtail_span [list [snap $xmin] [snap $xmax]]

    select clear
    return $name
}

# Port positions of the nets listed under balance (drain nets of one row).
# A unit's current runs up its drain risers and along its net's track to the
# port, so units far from the port, or under a farther track, sit higher.
# Each listed net's port is moved off the centre line until the mean drop of
# its units equals that of the worst listed net with its port on the centre
# line. Risers count as track of the same sheet resistance, scaled by width.
proc pigtail::balanced_ports {params placed_rows groups row_y} {
    set ports [dict create]
    if {![dict exists $params balance] || [llength $placed_rows] != 1} {
        return $ports
    }
    set devices [dict get $params devices]
    variable drain_riser_w
    set risers [expr {([dict get $params nf] + 1) / 2 * $drain_riser_w}]
    set drops [dict create]
    set riser_drop [dict create]
    foreach net [dict get $params balance] {
        set positions {}
        foreach unit [lindex $placed_rows 0] {
            lassign $unit letter xc is_dummy
            if {!$is_dummy && [dict get $devices $letter d] eq $net} {lappend positions $xc}
        }
        if {[llength $positions] == 0} {error "pigtail: balance net $net has no unit in the row"}
        foreach group $groups {
            if {[dict get $group kind] eq "signal" && $net in [dict get $group nets]} {
                set height [expr {abs([group_centre $group $net] - [lindex $row_y 0])}]
                dict set riser_drop $net [expr {$height * [dict get $group width] / $risers}]
            }
        }
        dict set ports $net $positions
        dict set drops $net [expr {[mean_track_drop $positions 0.0] + [dict get $riser_drop $net]}]
    }
    set target [tcl::mathfunc::max {*}[dict values $drops]]
    set reach [tcl::mathfunc::max {*}[lmap unit [lindex $placed_rows 0] {expr {abs([lindex $unit 1])}}]]
    dict for {net positions} $ports {
        set x 0.0
        while {[mean_track_drop $positions $x] + [dict get $riser_drop $net] < $target - 1e-9} {
            set x [expr {$x + 0.005}]
            if {$x > $reach} {error "pigtail: no port position on the track of $net balances the row"}
        }
        dict set ports $net [snap $x]
    }
    return $ports
}

# Mean drop of units at positions, in units of current times track length,
# with the port at x0
proc pigtail::mean_track_drop {positions x0} {
    set sum 0.0
    foreach a $positions {
        foreach b $positions {
            set da [expr {$a - $x0}]
            set db [expr {$b - $x0}]
            if {$da * $db >= 0} {set sum [expr {$sum + min(abs($da), abs($db))}]}
        }
    }
    return [expr {$sum / [llength $positions]}]
}

# Map a local unit y to the layout, for a unit at origin with or without flip
proc pigtail::to_global {origin flip y} {
    return [expr {$flip ? $origin - $y : $origin + $y}]
}

# Route one active unit: sources to the source group, drain and gate to
# the signal group. The gate rises only at the unit's two outer columns, so
# that no gate riser runs beside the drain risers in the middle. Each riser
# ends at its own track, or with span at the far edge of its track's part
# of the group; with tied_down the drain of a unit whose drain and source
# are one net runs down to the source track instead. With strips, each
# source column also carries Metal2 along the finger, for arrays that
# carry a supply current.
proc pigtail::route_unit {geo xc origin flip nets signal source span strips {tied_down 0}} {
    variable drain_riser_w
    set columns [dict get $geo columns]
    lassign [dict get $geo gate_bar] gb1 gb2
    lassign [dict get $geo source_bar] sb1 sb2
    lassign [dict get $geo contact] c1 c2
    set gate_net [dict get $nets g]
    set drain_net [dict get $nets d]
    set source_net [dict get $nets s]
    set gate_centre [group_centre $signal $gate_net]
    set down [expr {$tied_down && $drain_net eq $source_net}]
    if {!$down} {set drain_centre [group_centre $signal $drain_net]}
    set source_centre [group_centre $source $source_net]
    set gate_end [riser_end $signal $gate_net $span]
    if {!$down} {set drain_end [riser_end $signal $drain_net $span]}
    set source_end [riser_end $source $source_net $span]
    set left [expr {$xc + [lindex $columns 0] - 0.15}]
    set right [expr {$xc + [lindex $columns end] + 0.15}]

    # gate bar and source bar on Metal1 across the unit
    rect metal1 $left [to_global $origin $flip $gb1] $right [to_global $origin $flip $gb2]
    rect metal1 $left [to_global $origin $flip $sb1] $right [to_global $origin $flip $sb2]
    set gate_via [expr {($gb1 + $gb2) / 2.0}]
    set source_via [expr {($sb1 + $sb2) / 2.0}]
    set last_column [expr {[llength $columns] - 1}]

    set i 0
    foreach column $columns {
        set x [expr {$xc + $column}]
        if {$i % 2 == 0} {
            # even column: source down
            rect metal1 [expr {$x - 0.15}] [to_global $origin $flip $sb1] \
                [expr {$x + 0.15}] [to_global $origin $flip $c1]
            via via1 $x [to_global $origin $flip $source_via]
            rect metal2 [expr {$x - 0.145}] [to_global $origin $flip [expr {$source_via + 0.105}]] \
                [expr {$x + 0.145}] $source_end
            via_column via2 $x $source_centre [dict get $source width]

            # source column on Metal2 along the finger, so that the source
            # current leaves the contacts through many via1 cuts
            if {$strips} {
                set top [expr {[dict get $geo diff_top] - 0.245}]
                for {set y [expr {$c1 + 0.1}]} {$y <= $top + 1e-6} {set y [expr {$y + 0.42}]} {
                    via via1 $x [to_global $origin $flip $y]
                    set last $y
                }
                if {[info exists last]} {
                    rect metal2 [expr {$x - 0.1}] [to_global $origin $flip $source_via] \
                        [expr {$x + 0.1}] [to_global $origin $flip [expr {$last + 0.15}]]
                    unset last
                }
            }

            # gate up, at the outer columns only
            if {$i == 0 || $i == $last_column} {
                via via1 $x [to_global $origin $flip $gate_via]
                rect metal2 [expr {$x - 0.145}] [to_global $origin $flip [expr {$gate_via - 0.105}]] \
                    [expr {$x + 0.145}] $gate_end
                via via2 $x $gate_centre
            }
        } elseif {$down} {
            # odd column of a tied unit: drain down to its source track
            rect metal2 [expr {$x - $drain_riser_w / 2.0}] [to_global $origin $flip [expr {$c2 + 0.15}]] \
                [expr {$x + $drain_riser_w / 2.0}] $source_end
            via_column via2 $x $source_centre [dict get $source width]
        } else {
            # odd column: drain up through the gate bar
            rect metal2 [expr {$x - $drain_riser_w / 2.0}] [to_global $origin $flip [expr {$c2 - 0.35}]] \
                [expr {$x + $drain_riser_w / 2.0}] $drain_end
            via via2 $x $drain_centre
        }
        incr i
    }
}

# Far end of a riser to a net's track: the track's outer edge, or with
# span the outer edge of the part of the group that holds the track
proc pigtail::riser_end {group net span} {
    set up [dict get $group up]
    set half [expr {[dict get $group width] / 2.0}]
    if {$span} {
        foreach part [dict get $group parts] {
            lassign $part role nets low high
            if {$net in $nets} {return [expr {$up ? $high : $low}]}
        }
        error "pigtail: net $net has no track in its group"
    }
    set centre [group_centre $group $net]
    return [expr {$up ? $centre + $half : $centre - $half}]
}

# Column of via cuts at 0.42 um pitch across a track of width track_w,
# centred on y; returns the cut centres
proc pigtail::via_column {layer x y track_w} {
    set count [expr {max(1, int(($track_w - 0.1) / 0.42))}]
    set span [expr {($count - 1) * 0.42}]
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set yc [expr {$y - $span / 2.0 + $i * 0.42}]
        via $layer $x $yc
        lappend ys $yc
    }
    return $ys
}

# Tie a dummy off: every column and the gate to the ring on its side
proc pigtail::route_dummy {geo xc origin flip side} {
    set columns [dict get $geo columns]
    lassign [dict get $geo gate_bar] gb1 gb2
    lassign [dict get $geo source_bar] sb1 sb2
    lassign [dict get $geo contact] c1 c2
    set left [expr {$xc + [lindex $columns 0] - 0.15}]
    set right [expr {$xc + [lindex $columns end] + 0.15}]
    if {$side < $xc} {set left $side} else {set right $side}
    rect metal1 $left [to_global $origin $flip $gb1] $right [to_global $origin $flip $gb2]
    rect metal1 $left [to_global $origin $flip $sb1] $right [to_global $origin $flip $sb2]
    foreach column $columns {
        set x [expr {$xc + $column}]
        rect metal1 [expr {$x - 0.15}] [to_global $origin $flip $sb1] \
            [expr {$x + 0.15}] [to_global $origin $flip $c1]
    }
}

# Net lists of the track groups

proc pigtail::check_rows {rows devices} {
    foreach row $rows {
        set letters [split $row ""]
        if {[lindex $letters 0] ne "D" || [lindex $letters end] ne "D"} {
            error "pigtail: row $row needs a dummy at each end"
        }
        foreach letter [lrange $letters 1 end-1] {
            if {$letter eq "D"} {error "pigtail: row $row has a dummy inside the row"}
            if {![dict exists $devices $letter]} {error "pigtail: row $row uses device $letter, which has no nets"}
        }
    }
}

proc pigtail::row_letters {rows} {
    set letters {}
    foreach row $rows {
        foreach letter [split $row ""] {
            if {$letter ne "D" && [lsearch -exact $letters $letter] < 0} {lappend letters $letter}
        }
    }
    return [lsort $letters]
}

# Drain nets and gate nets of a row, each in device order; a net that is
# both a drain and a gate (a diode) is a drain. With tied_down, a device
# whose drain and source are one net takes its drain to the source group.
proc pigtail::signal_nets {rows devices {tied_down 0}} {
    set drains {}
    set gates {}
    foreach letter [row_letters $rows] {
        set net [dict get $devices $letter d]
        if {$tied_down && $net eq [dict get $devices $letter s]} continue
        if {$net ni $drains} {lappend drains $net}
    }
    foreach letter [row_letters $rows] {
        set net [dict get $devices $letter g]
        if {$net ni $drains && $net ni $gates} {lappend gates $net}
    }
    return [list $drains $gates]
}

proc pigtail::source_nets {rows devices} {
    set nets {}
    foreach letter [row_letters $rows] {
        set net [dict get $devices $letter s]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    return $nets
}

# Centre of a net's track in a group
proc pigtail::group_centre {group net} {
    set i [lsearch -exact [dict get $group nets] $net]
    if {$i < 0} {error "pigtail: net $net has no track in its group"}
    return [lindex [dict get $group centres] $i]
}

# Nets that appear in more than one track group, as blocks of source,
# gate and drain nets, each sorted; a net that is a drain anywhere is a
# drain, and a gate net anywhere else is a gate
proc pigtail::strap_blocks {groups} {
    set count [dict create]
    set roles [dict create]
    foreach group $groups {
        foreach net [dict get $group nets] {dict incr count $net}
        foreach part [dict get $group parts] {
            lassign $part role nets
            foreach net $nets {dict lappend roles $net $role}
        }
    }
    set blocks {}
    foreach role {sources gates drains} {
        set block {}
        dict for {net n} $count {
            if {$n < 2} continue
            set own [dict get $roles $net]
            set main [expr {"drains" in $own ? "drains" : ("gates" in $own ? "gates" : "sources")}]
            if {$main eq $role} {lappend block $net}
        }
        if {[llength $block]} {lappend blocks [lsort $block]}
    }
    return $blocks
}

# Generators

# Common-centroid pair: A and B in ABBA order, dummies at the row ends.
# params: name type w l nf units (per device, even) per_row (units of one
# device in a row), nets {A {g d s} B {g d s}}; shared source when both s are
# the same net.
proc pigtail::cc_pair {params} {
    if {![dict exists $params units]} {error "pigtail::cc_pair: needs units"}
    set units [dict get $params units]
    set per_row [expr {[dict exists $params per_row] ? [dict get $params per_row] : $units}]
    check_count cc_pair units $units
    check_count cc_pair per_row $per_row
    if {$units % 2 != 0} {
        error "pigtail::cc_pair: units must be even for the ABBA order, got $units"
    }
    if {$per_row % 2 != 0 || $units % $per_row != 0} {
        error "pigtail::cc_pair: per_row must be even and divide units ($units), got $per_row"
    }
    check_array cc_pair $params

    set rows {}
    for {set r 0} {$r < $units / $per_row} {incr r} {
        set pattern [expr {$r % 2 == 0 ? "ABBA" : "BAAB"}]
        lappend rows "D[string repeat $pattern [expr {$per_row / 2}]]D"
    }
    dict set params rows $rows
    dict set params devices [dict get $params nets]

    # Balance the two drain tracks when each device has its own
    set drains [list [dict get $params nets A d] [dict get $params nets B d]]
    if {[lindex $drains 0] ne [lindex $drains 1]} {dict set params balance $drains}
    return [matched_array $params]
}

# Cross-coupled quad: each device in two halves on the diagonals
# (A B over B A), with dummies at the row ends. params: name type w l nf
# units (per device, even, 2 by default) or units_a and units_b where the
# two devices differ, nets {A {g d s} B {g d s}}.
proc pigtail::quad {params} {
    set units [expr {[dict exists $params units] ? [dict get $params units] : 2}]
    set counts {}
    foreach key {units_a units_b} {
        set count [expr {[dict exists $params $key] ? [dict get $params $key] : $units}]
        check_count quad $key $count
        if {$count % 2 != 0} {
            error "pigtail::quad: $key must be even, as each device is drawn as two diagonal halves, got $count"
        }
        lappend counts [expr {$count / 2}]
    }
    check_array quad $params

    lassign $counts half_a half_b
    dict set params rows [list \
        "D[string repeat A $half_a][string repeat B $half_b]D" \
        "D[string repeat B $half_b][string repeat A $half_a]D"]
    dict set params devices [dict get $params nets]
    return [matched_array $params]
}

# Quad of two size-table devices drawn from one unit, with the unit count
# of each taken from the table
proc pigtail::table_quad {sizes device_a device_b params} {
    set unit [common_unit $sizes [list $device_a $device_b]]
    dict unset unit units
    dict set unit units_a [dict get $sizes $device_a units]
    dict set unit units_b [dict get $sizes $device_b units]
    return [quad [dict merge $unit $params]]
}

# One device as rows of units, a dummy at each row end. params: name type
# w l nf units per_row (units in a row, dividing units) nets {g d s}.
proc pigtail::device_rows {params} {
    if {![dict exists $params units]} {error "pigtail::device_rows: needs units"}
    set units [dict get $params units]
    check_count device_rows units $units
    set per_row [expr {[dict exists $params per_row] ? [dict get $params per_row] : $units}]
    check_count device_rows per_row $per_row
    if {$units % $per_row != 0} {
        error "pigtail::device_rows: per_row must divide units ($units), got $per_row"
    }
    check_array device_rows $params

    set rows [lrepeat [expr {$units / $per_row}] "D[string repeat A $per_row]D"]
    dict set params rows $rows
    dict set params devices [list A [dict get $params nets]]
    return [matched_array $params]
}

# Rows of one size-table device
proc pigtail::table_device {sizes device params} {
    set unit [common_unit $sizes [list $device]]
    return [device_rows [dict merge $unit $params]]
}

# Ratioed mirror: reference R of ref_units units and output O of
# out_units units, 1 to 8 times as many, in row_count rows (1 by default)
# that each hold an equal share of both and are symmetric about the
# centroid, dummies at both row ends. R is diode-connected unless nets
# names a gate: then R's drain is ref and both devices' gates are gate, as
# under a replica that sets the gate from R's drain voltage.
# params: name type w l nf ref_units out_units [row_count], nets
# {ref NET out NET source NET [gate NET]}.
proc pigtail::mirror {params} {
    if {[dict exists $params ratio]} {
        error "pigtail::mirror: takes ref_units and out_units, not ratio"
    }
    foreach key {ref_units out_units} {
        if {![dict exists $params $key]} {error "pigtail::mirror: needs $key"}
        check_count mirror $key [dict get $params $key]
    }
    set row_count [expr {[dict exists $params row_count] ? [dict get $params row_count] : 1}]
    check_count mirror row_count $row_count
    set ref_units [dict get $params ref_units]
    set out_units [dict get $params out_units]
    if {$out_units % $ref_units != 0} {
        error "pigtail::mirror: out_units $out_units is not a whole multiple of ref_units $ref_units"
    }
    set ratio [expr {$out_units / $ref_units}]
    if {$ratio > 8} {
        error "pigtail::mirror: out_units $out_units is $ratio times ref_units $ref_units, and the ratio must be 1 to 8"
    }

    # Refuse rows that cannot hold an equal share of each device
    if {$ref_units % $row_count != 0 || $out_units % $row_count != 0} {
        error "pigtail::mirror: row_count $row_count does not divide both ref_units $ref_units and out_units $out_units"
    }
    set ref_row [expr {$ref_units / $row_count}]
    set out_row [expr {$out_units / $row_count}]

    # Refuse two odd counts in a row: each would need the one middle unit
    # of a symmetric row to keep its centroid there
    if {$ref_row % 2 != 0 && $out_row % 2 != 0} {
        error "pigtail::mirror: ref_units $ref_row and out_units $out_row in a row are both odd, so no row order shares one centroid"
    }
    check_array mirror $params

    # Widen the source track and strap the source columns, since they
    # carry the whole supply current
    if {![dict exists $params source_track_w]} {dict set params source_track_w 2.0}
    if {![dict exists $params source_strips]} {dict set params source_strips 1}

    # Gate from the reference's drain, or from its own net
    set nets [dict get $params nets]
    foreach key {ref out source} {
        if {![dict exists $nets $key]} {error "pigtail::mirror: nets needs $key"}
    }
    set gate [expr {[dict exists $nets gate] ? [dict get $nets gate] : [dict get $nets ref]}]
    dict set params devices [dict create \
        R [list g $gate d [dict get $nets ref] s [dict get $nets source]] \
        O [list g $gate d [dict get $nets out] s [dict get $nets source]]]
    dict set params rows [lrepeat $row_count "D[palindrome $ref_row $out_row]D"]
    dict unset params row_count
    return [matched_array $params]
}

# Mirror of two size-table devices drawn from one unit, with the unit
# counts of the reference and the output taken from the table
proc pigtail::table_mirror {sizes reference output params} {
    set unit [common_unit $sizes [list $reference $output]]
    dict set unit ref_units [dict get $sizes $reference units]
    dict set unit out_units [dict get $sizes $output units]
    return [mirror [dict merge $unit $params]]
}

# Spread r units of R evenly among o units of O
proc pigtail::interleave {r o} {
    set total [expr {$r + $o}]
    set letters [lrepeat $total O]
    for {set i 0} {$i < $r} {incr i} {
        lset letters [expr {int(($i + 0.5) * $total / $r)}] R
    }
    return [join $letters ""]
}

# Symmetric row of r R units and o O units, R towards the middle
proc pigtail::palindrome {r o} {
    set half [interleave [expr {$r / 2}] [expr {$o / 2}]]
    if {$r / 2 == 0} {set half [string repeat O [expr {$o / 2}]]}
    set middle ""
    if {$r % 2} {set middle R}
    if {$o % 2} {set middle O}
    return "${half}${middle}[string reverse $half]"
}
