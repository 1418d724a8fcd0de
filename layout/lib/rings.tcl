# Guard rings

# Closed ptap ring on Metal1 around the box {x1 y1 x2 y2}, width wide,
# contacted on every side, with its port label on the bottom side unless
# label is 0
proc pigtail::draw_substrate_ring {inner width net {label 1}} {
    ring_sides $inner $width ptap ptapc
    if {$label} {ring_label $inner $width $net}
}

# Closed ntap ring in n-well on Metal1, with the n-well over everything
# inside it
proc pigtail::draw_nwell_ring {inner width net {label 1}} {
    variable nwell_overlap
    lassign $inner x1 y1 x2 y2
    set grow [expr {$width + $nwell_overlap}]
    rect nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    ring_sides $inner $width ntap ntapc
    if {$label} {ring_label $inner $width $net}
}

# Four sides of diffusion, contacts and Metal1
proc pigtail::ring_sides {inner width diffusion contact} {
    lassign $inner x1 y1 x2 y2
    set o1 [expr {$x1 - $width}]
    set o2 [expr {$y1 - $width}]
    set o3 [expr {$x2 + $width}]
    set o4 [expr {$y2 + $width}]
    set sides [list \
        [list $o1 $o2 $o3 $y1] [list $o1 $y2 $o3 $o4] \
        [list $o1 $o2 $x1 $o4] [list $x2 $o2 $o3 $o4]]
    foreach side $sides {
        lassign $side a b c d
        rect $diffusion $a $b $c $d
        rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect metal1 [expr {$a + 0.05}] [expr {$b + 0.05}] [expr {$c - 0.05}] [expr {$d - 0.05}]
    }
}

# Metal3 track down to the ring's Metal1 at (x, y): one column of via1 and
# via2 cuts over the track's width
proc pigtail::ring_tap {x y track_w} {
    set ys [via_column via1 $x $y $track_w]
    via_column via2 $x $y $track_w
    set half [expr {max(0.2, ([lindex $ys end] - [lindex $ys 0]) / 2.0 + 0.15)}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
}

# Port label on the middle of the bottom side
proc pigtail::ring_label {inner width net} {
    lassign $inner x1 y1 x2 y2
    set xm [expr {($x1 + $x2) / 2.0}]
    port_label $net metal1 [expr {$xm - 0.1}] [expr {$y1 - $width + 0.1}] [expr {$xm + 0.1}] [expr {$y1 - 0.1}]
}

# Guard ring of a cell drawn by a generator, where the generator left room
# for it. params: name (the cell).
proc pigtail::guard_ring {params} {
    set name [dict get $params name]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        error "pigtail: guard_ring: no cell $name is drawn"
    }
    load $name
    set ring [cellname list property $name pigtail_ring]
    if {$ring eq ""} {error "pigtail: guard_ring: cell $name has no room left for a ring"}
    lassign $ring kind x1 y1 x2 y2 width net

    # Find the tracks of the ring's net
    set taps {}
    foreach pair [cellname list property $name] {
        if {[lindex $pair 0] eq "pigtail_ring_taps"} {set taps [lindex $pair 1]}
    }

    # Draw the ring. When a track of its net carries current, that track
    # holds the port, so that no supply current flows through the ring.
    set label [expr {[llength $taps] == 0}]
    if {$kind eq "sub"} {
        draw_substrate_ring [list $x1 $y1 $x2 $y2] $width $net $label
    } else {
        draw_nwell_ring [list $x1 $y1 $x2 $y2] $width $net $label
    }

    # Tie each track of the ring's net to both vertical sides
    foreach tap $taps {
        lassign $tap centre track_w
        foreach x [list [expr {$x1 - $width / 2.0}] [expr {$x2 + $width / 2.0}]] {
            ring_tap $x $centre $track_w
        }
    }
    select clear
    return $name
}

# Guard ring as a cell of its own: kind sub (ptap, net vss by default) or
# nwell (ntap in n-well, net vdd by default).
# params: name, kind, box {x1 y1 x2 y2} (um, the ring's inside), optional
# ring_w and net.
proc pigtail::ring {params} {
    set params [with_defaults $params]
    set kind [dict get $params kind]
    if {$kind ni {sub nwell}} {error "pigtail: ring kind must be sub or nwell, got $kind"}
    set net [expr {$kind eq "sub" ? "vss" : "vdd"}]
    if {[dict exists $params net]} {set net [dict get $params net]}
    lassign [dict get $params box] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {error "pigtail: ring box [dict get $params box] is empty"}
    new_cell [dict get $params name]
    if {$kind eq "sub"} {
        draw_substrate_ring [dict get $params box] [dict get $params ring_w] $net
    } else {
        draw_nwell_ring [dict get $params box] [dict get $params ring_w] $net
    }
    select clear
    return [dict get $params name]
}
