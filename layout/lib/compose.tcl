# Cells composed of generated parts

namespace eval pigtail {
    # Routing of a composed cell (um): parts stacked ring to ring with a
    # gap, buses on Metal4 outside every ring, spines on Metal5 over the
    # parts, ring bridges on Metal1 in the gaps
    variable compose_defaults {
        part_gap 2.4
        bus_w 1.2
        bus_space 0.8
        bus_clear 1.2
        spine_w 2.0
        pad_w 2.0
        bridge_w 1.0
    }
}

# Routing keys with the library's defaults under the caller's
proc pigtail::compose_params {params} {
    variable compose_defaults
    return [dict merge $compose_defaults $params]
}

# Map a point of a part placed at (dx, dy) in orientation 0, h (mirrored
# about the y axis) or v (mirrored about the x axis)
proc pigtail::part_point {part x y} {
    set dx [dict get $part dx]
    set dy [dict get $part dy]
    switch -- [dict get $part orient] {
        0 {return [list [expr {$x + $dx}] [expr {$y + $dy}]]}
        h {return [list [expr {$dx - $x}] [expr {$y + $dy}]]}
        v {return [list [expr {$x + $dx}] [expr {$dy - $y}]]}
        default {error "pigtail: orientation must be 0, h or v, got [dict get $part orient]"}
    }
}

proc pigtail::part_box {part x1 y1 x2 y2} {
    lassign [part_point $part $x1 $y1] a b
    lassign [part_point $part $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# Extent of a drawn cell, in um
proc pigtail::cell_extent {cell} {
    load $cell
    select top cell
    set extent [box values]
    select clear
    return $extent
}

# Place a drawn part in the current cell with its origin at (x, y).
# Returns the part: its cell, placement, extent, ring and pins, all in the
# current cell's coordinates.
proc pigtail::place_part {parent cell instance x y {orient 0}} {
    set ring [cellname list property $cell pigtail_ring]
    if {$ring eq ""} {error "pigtail: part $cell has no ring recorded"}
    set pins [cellname list property $cell pigtail_pins]
    set extent [cell_extent $cell]

    load $parent
    box values 0 0 0 0
    set orientation [dict get {0 0 h h v v} $orient]
    getcell $cell $orientation child 0 0 parent [snap $x]um [snap $y]um
    identify $instance

    set part [dict create cell $cell instance $instance dx $x dy $y orient $orient]
    dict set part extent [part_box $part {*}$extent]

    # Outer box of the ring and its net
    lassign $ring kind x1 y1 x2 y2 width net
    dict set part ring [dict create kind $kind net $net width $width \
        inner [part_box $part $x1 $y1 $x2 $y2] \
        outer [part_box $part [expr {$x1 - $width}] [expr {$y1 - $width}] \
            [expr {$x2 + $width}] [expr {$y2 + $width}]]]

    # Pins, with their exit sides turned by the orientation
    set turned {}
    set turn [dict get {0 {} h {w e e w} v {n s s n}} $orient]
    foreach pin $pins {
        lassign $pin net layer side px1 py1 px2 py2
        if {[dict exists $turn $side]} {set side [dict get $turn $side]}
        lappend turned [list $net $layer $side {*}[part_box $part $px1 $py1 $px2 $py2]]
    }
    dict set part pins $turned

    # Span of the devices of a matched array, clear of its straps
    set span [cellname list property $cell pigtail_span]
    if {$span ne ""} {
        lassign [part_box $part [lindex $span 0] 0 [lindex $span 1] 0] x1 y1 x2 y2
        dict set part span [list $x1 $x2]
    }
    return $part
}

# Pins of one net on a part; fails when there is none
proc pigtail::part_pins {part net} {
    set found {}
    foreach pin [dict get $part pins] {
        if {[lindex $pin 0] eq $net} {lappend found $pin}
    }
    if {[llength $found] == 0} {
        error "pigtail: part [dict get $part instance] has no pin $net"
    }
    return $found
}

# Stack parts bottom to top, centred on x = 0, extents apart by the gap.
# parts: list of {cell instance}. Returns the placed parts.
proc pigtail::stack_parts {parent parts params} {
    set params [compose_params $params]
    set gap [dict get $params part_gap]
    set placed {}
    set y_next 0.0
    foreach item $parts {
        lassign $item cell instance
        lassign [cell_extent $cell] x1 y1 x2 y2
        set y [snap [expr {$y_next - $y1}]]
        set part [place_part $parent $cell $instance 0 $y]
        lappend placed $part
        set y_next [expr {$y + $y2 + $gap}]
    }
    load $parent
    return $placed
}

# Outermost track end of the parts on the left and on the right
proc pigtail::parts_span {parts} {
    set left 0.0
    set right 0.0
    foreach part $parts {
        lassign [dict get $part extent] x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set right [expr {max($right, $x2)}]
    }
    return [list $left $right]
}

# x of the n-th bus beside the parts on a side (0 nearest the parts)
proc pigtail::bus_x {parts side index params} {
    set params [compose_params $params]
    lassign [parts_span $parts] left right
    set step [expr {[dict get $params bus_w] + [dict get $params bus_space]}]
    set offset [expr {[dict get $params bus_clear] + [dict get $params bus_w] / 2.0 + $index * $step}]
    if {$side eq "left"} {return [snap [expr {$left - $offset}]]}
    if {$side eq "right"} {return [snap [expr {$right + $offset}]]}
    error "pigtail: bus side must be left or right, got $side"
}

# Square pad on a layer centred on (x, y)
proc pigtail::pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Run a pin out on Metal3 to a bus at x, with via3 cuts under the bus.
# Returns the y of the run and the run's half width.
proc pigtail::run_to_bus {pin x params} {
    set params [compose_params $params]
    set half_pad [expr {[dict get $params pad_w] / 2.0}]
    lassign $pin net layer side x1 y1 x2 y2
    switch -- $side {
        h - w - e {
            set y [expr {($y1 + $y2) / 2.0}]
            set half [expr {max(0.2, ($y2 - $y1) / 2.0)}]
            if {$side eq "h"} {set side [expr {$x < $x1 ? "w" : "e"}]}
            set end [expr {$side eq "w" ? $x1 : $x2}]
            set start [expr {$side eq "w" ? $end + 0.6 : $end - 0.6}]
            if {$layer eq "metal4"} {
                set inward [expr {$side eq "w" ? $end + 0.3 : $end - 0.3}]
                via via3 $inward $y
            } elseif {$layer ne "metal3"} {
                error "pigtail: pin $net on $layer cannot leave sideways"
            }
        }
        n - s {
            if {$layer ne "metal2"} {error "pigtail: pin $net on $layer cannot leave $side"}
            set xm [expr {($x1 + $x2) / 2.0}]
            set y [expr {$side eq "n" ? $y2 - 0.3 : $y1 + 0.3}]
            via via2 $xm $y
            pad metal3 $xm $y 0.3
            set half 0.2
            set start $xm
        }
        default {error "pigtail: pin $net has no exit side '$side'"}
    }
    set beyond [expr {([dict get $params bus_w] / 2.0 + 0.1) * ($x < $start ? -1 : 1)}]
    rect metal3 $start [expr {$y - $half}] [expr {$x + $beyond}] [expr {$y + $half}]
    set half_bus [expr {[dict get $params bus_w] / 2.0}]
    cut_array via3 [expr {$x - $half_bus}] [expr {$y - $half}] [expr {$x + $half_bus}] [expr {$y + $half}]
    return [list $y $half]
}

# Array of via cuts filling a box, 0.06 um inside it, so that no junction
# of the routing rests on one or two cuts of 9 to 20 ohm. Cuts sit at
# 0.42 um pitch; an array of more than three rows and three columns takes
# 0.5 um between rows, for the wider space that such arrays need (V3.b1,
# V4.b1).
proc pigtail::cut_array {layer x1 y1 x2 y2} {
    set counts {}
    foreach low [list $x1 $y1] high [list $x2 $y2] {
        set room [expr {$high - $low - 0.12 - 0.2}]
        if {$room < -1e-6} {error "pigtail: no room for a $layer cut in [list $x1 $y1 $x2 $y2]"}
        lappend counts [expr {int(floor($room / 0.42 + 1e-6)) + 1}]
    }
    lassign $counts nx ny
    set pitch_y 0.42
    if {$nx > 3 && $ny > 3} {
        set pitch_y 0.5
        set ny [expr {int(floor(($y2 - $y1 - 0.32) / $pitch_y + 1e-6)) + 1}]
    }
    set x0 [expr {($x1 + $x2) / 2.0 - ($nx - 1) * 0.21}]
    set y0 [expr {($y1 + $y2) / 2.0 - ($ny - 1) * $pitch_y / 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            via $layer [expr {$x0 + $i * 0.42}] [expr {$y0 + $j * $pitch_y}]
        }
    }
}

# Metal4 bus at x over the given runs ({y half_width} each)
proc pigtail::draw_bus {x runs params} {
    set params [compose_params $params]
    set half [expr {[dict get $params bus_w] / 2.0}]
    set low [tcl::mathfunc::min {*}[lmap run $runs {expr {[lindex $run 0] - [lindex $run 1] - 0.4}}]]
    set high [tcl::mathfunc::max {*}[lmap run $runs {expr {[lindex $run 0] + [lindex $run 1] + 0.4}}]]
    rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    return [list $low $high]
}

# Join the given pins with one bus on a side. Returns the bus x and span.
proc pigtail::bus {parts side index pins params} {
    set x [bus_x $parts $side $index $params]
    set ys {}
    foreach pin $pins {lappend ys [run_to_bus $pin $x $params]}
    return [list $x {*}[draw_bus $x $ys $params]]
}

# Rise from a Metal3 or Metal4 pin at x towards Metal5: via3 cuts on a
# Metal3 track over the pad width. Returns the y; spine draws the Metal4
# pads and via4 cuts above.
proc pigtail::rise {pin x half} {
    lassign $pin net layer side x1 y1 x2 y2
    if {!($layer eq "metal3" && $side eq "h") && !($layer eq "metal4" && $side in {w e})} {
        error "pigtail: rise needs a Metal3 or Metal4 track, got $net on $layer"
    }
    if {$x < $x1 + $half - 1e-6 || $x > $x2 - $half + 1e-6} {error "pigtail: rise at $x is off the track of $net"}

    # a Metal4 track takes the pad and its via4 cuts straight
    if {$layer eq "metal3"} {
        cut_array via3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
    return [expr {($y1 + $y2) / 2.0}]
}

# Metal5 spine at each x of a list, joining the given pins, each risen at
# every x; spines of one call merge into one plate. Tracks closer than a
# pad share one Metal4 pad and one via4 array.
proc pigtail::spine {xs pins params {low ""} {high ""}} {
    set params [compose_params $params]
    set half_pad [expr {[dict get $params pad_w] / 2.0}]
    foreach x $xs {
        set ys {}
        foreach pin $pins {lappend ys [rise $pin $x $half_pad]}

        # Pad each cluster of neighbouring tracks
        set sorted [lsort -real $ys]
        set first [lindex $sorted 0]
        set last $first
        foreach y [concat [lrange $sorted 1 end] 1e9] {
            if {$y - $last < 2 * $half_pad + 0.5} {
                set last $y
                continue
            }
            set bottom [expr {$first - $half_pad}]
            set top [expr {$last + $half_pad}]
            rect metal4 [expr {$x - $half_pad}] $bottom [expr {$x + $half_pad}] $top
            cut_array via4 [expr {$x - $half_pad}] $bottom [expr {$x + $half_pad}] $top
            rect metal5 [expr {$x - $half_pad}] $bottom [expr {$x + $half_pad}] $top
            set first $y
            set last $y
        }
    }
    if {$low eq ""} {set low [expr {[tcl::mathfunc::min {*}$ys] - $half_pad}]}
    if {$high eq ""} {set high [expr {[tcl::mathfunc::max {*}$ys] + $half_pad}]}
    set half [expr {[dict get $params spine_w] / 2.0}]
    rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - $half}] $low [expr {[tcl::mathfunc::max {*}$xs] + $half}] $high
    return [list $low $high]
}

# x positions of a plate's rises over a part's devices: every step um
# across the part's device span, inset from its nearer end, about x = 0
proc pigtail::plate_xs {part inset {step 3.0}} {
    lassign [dict get $part span] left right
    set half [expr {min(-$left, $right) - $inset}]
    if {$half < 0} {error "pigtail::plate_xs: part [dict get $part instance] is narrower than twice the inset $inset"}
    set xs {}
    for {set x [expr {-$half}]} {$x <= $half + 1e-6} {set x [expr {$x + $step}]} {
        lappend xs [snap $x]
    }
    return $xs
}

# Join the substrate rings of neighbouring parts on Metal1 at each x
proc pigtail::bridge_rings {lower upper xs params} {
    set params [compose_params $params]
    set a [dict get $lower ring]
    set b [dict get $upper ring]
    if {[dict get $a kind] ne [dict get $b kind] || [dict get $a net] ne [dict get $b net]} {
        error "pigtail: rings of [dict get $lower instance] and [dict get $upper instance] differ"
    }
    set y1 [expr {[lindex [dict get $a outer] 3] - [dict get $a width] / 2.0}]
    set y2 [expr {[lindex [dict get $b outer] 1] + [dict get $b width] / 2.0}]
    set half [expr {[dict get $params bridge_w] / 2.0}]
    foreach x $xs {
        rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
}

# Join the rings of every two neighbours of a stack that share a ring kind
# and net, on Metal1 at each x; a part in another ring (an n-well part in
# a substrate stack) is passed over
proc pigtail::bridge_stack {placed xs params} {
    foreach lower [lrange $placed 0 end-1] upper [lrange $placed 1 end] {
        set a [dict get $lower ring]
        set b [dict get $upper ring]
        if {[dict get $a kind] ne [dict get $b kind] || [dict get $a net] ne [dict get $b net]} continue
        bridge_rings $lower $upper $xs $params
    }
}

# Pins of one net over several parts; fails when none has one
proc pigtail::parts_pins {parts net} {
    set found {}
    foreach part $parts {
        foreach pin [dict get $part pins] {
            if {[lindex $pin 0] eq $net} {lappend found $pin}
        }
    }
    if {[llength $found] == 0} {
        error "pigtail: no part of [lmap part $parts {dict get $part instance}] has a pin $net"
    }
    return $found
}

# Label ports on their buses, each at the bus's low end: ports is a list of
# net and bus ({x low high}, as bus returns it)
proc pigtail::label_buses {ports params} {
    set half [expr {[dict get [compose_params $params] bus_w] / 2.0}]
    foreach {net bus} $ports {
        lassign $bus x low high
        label_box $net metal4 [list [expr {$x - $half}] $low [expr {$x + $half}] [expr {$low + 0.6}]]
    }
}

# Port label on a box of the given layer
proc pigtail::label_box {name layer box} {
    lassign $box x1 y1 x2 y2
    port_label $name $layer $x1 $y1 $x2 $y2
}

# Tie a part's Metal2 pin that leaves north or south across the part's own
# ring to that ring, with a via1 cut where it crosses the ring, so that the
# pin's net is the ring's (a resistor string's tap at the ring's net)
proc pigtail::tie_pin_to_ring {part pin} {
    lassign $pin net layer side x1 y1 x2 y2
    set ring [dict get $part ring]
    if {$layer ne "metal2" || $side ni {n s}} {
        error "pigtail::tie_pin_to_ring: pin $net of [dict get $part instance] must leave north or south on Metal2"
    }
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    set width [dict get $ring width]
    set y [expr {$side eq "n" ? $oy2 - $width / 2.0 : $oy1 + $width / 2.0}]
    if {$y < $y1 || $y > $y2} {
        error "pigtail::tie_pin_to_ring: pin $net of [dict get $part instance] does not cross its ring"
    }
    set xm [expr {($x1 + $x2) / 2.0}]
    via via1 $xm $y
}
