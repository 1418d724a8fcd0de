# rppd resistor strings

namespace eval pigtail {
    # Geometry of the kit's rppd generator (guard 0, bar 0, vias 0), about
    # the bar centre: poly runs 0.43 um past each end of the body, and the
    # contact row sits 0.20 to 0.36 um past it, 0.07 um in from the sides.
    variable rppd_end 0.43
    variable rppd_contact 0.2
    variable rppd_contact_inset 0.07

    # Routing defaults of a string (um). Bars 0.48 um apart, as the kit's
    # generator places them, so that pSD and SalBlock close over the gaps.
    variable rppd_defaults {
        bar_gap 0.48
        bus_h 0.6
        stub_w 0.4
        stub_stagger 0
        ring_net vss
        tap_prefix t
    }
}

# Make (once) a unit rppd bar from the kit's generator and return its cell.
# bar 0 gives square contacts: the kit's bar contacts lack the 0.05 um of
# Metal1 around them that the deck wants (CntB.h1). vias 0 leaves the Metal1
# above the contacts to the string.
proc pigtail::rppd_cell {w l} {
    return [kit_cell [list rppd $w $l] rppd \
        w $w l $l m 1 nx 1 guard 0 bar 0 vias 0 doports 0]
}

# Bars of a plain string: units in series, each bar turned against the last,
# so that every tap joins two neighbouring ends
proc pigtail::string_bars {units prefix} {
    check_count rppd_string units $units
    set bars {}
    for {set i 0} {$i < $units} {incr i} {
        set low $prefix$i
        set high $prefix[expr {$i + 1}]
        if {$i % 2 == 0} {
            lappend bars [list top $high bottom $low]
        } else {
            lappend bars [list top $low bottom $high]
        }
    }
    set ports {}
    for {set i 0} {$i <= $units} {incr i} {lappend ports $prefix$i}
    return [list $bars $ports]
}

# Bars of the legs of an R-2R ladder: 2R is one bar, R two bars in
# parallel. Nodes n0 .. n(bits-1) alternate between the top and the bottom
# ends; the last node is the output.
proc pigtail::ladder_bars {bits} {
    check_count rppd_string bits $bits
    if {$bits < 2} {error "pigtail::rppd_string: bits must be 2 or more, got '$bits'"}
    set last [expr {$bits - 1}]
    for {set k 0} {$k < $bits} {incr k} {
        set node($k) [expr {$k == $last ? "out" : "n$k"}]
    }
    set side(0) top
    set other(0) bottom
    set side(1) bottom
    set other(1) top

    # termination and least significant leg
    set bars [list [list top $node(0) bottom term] [list top $node(0) bottom b0]]

    # R sections, each followed by the next leg
    for {set k 0} {$k < $last} {incr k} {
        set here [expr {$k % 2}]
        set next [expr {($k + 1) % 2}]
        set section [list $side($here) $node($k) $other($here) $node([expr {$k + 1}])]
        lappend bars $section $section
        lappend bars [list $side($next) $node([expr {$k + 1}]) $other($next) b[expr {$k + 1}]]
    }
    set ports term
    for {set k 0} {$k < $bits} {incr k} {lappend ports b$k}
    lappend ports out
    return [list $bars $ports]
}

# Bars given one by one, each {top NET bottom NET}, so that bars of
# separate resistors share one row and one ring
proc pigtail::listed_bars {listed} {
    if {[llength $listed] == 0} {error "pigtail::rppd_string: mode list needs at least one bar"}
    set bars {}
    set ports {}
    foreach bar $listed {
        if {[llength $bar] % 2 || ![dict exists $bar top] || ![dict exists $bar bottom]} {
            error "pigtail::rppd_string: a listed bar needs top and bottom nets, got '$bar'"
        }
        lappend bars [dict create top [dict get $bar top] bottom [dict get $bar bottom]]
        foreach side {bottom top} {
            set net [dict get $bar $side]
            if {$net ni $ports} {lappend ports $net}
        }
    }
    return [list $bars $ports]
}

# Runs of neighbouring bars with one net on one side: {net first last}
proc pigtail::end_groups {bars side} {
    set groups {}
    set seen {}
    set i 0
    foreach bar $bars {
        set net [dict get $bar $side]
        if {[llength $groups] > 0 && [lindex $groups end 0] eq $net} {
            lset groups end 2 $i
        } else {
            if {[lsearch -exact $seen $net] >= 0} {
                error "pigtail: net $net has ends on the $side side that are not neighbours"
            }
            lappend seen $net
            lappend groups [list $net $i $i]
        }
        incr i
    }
    return $groups
}

# String of unit rppd bars in a row, with a dummy at each end.
#
# params: name, w, l (um), mode string (with units, the bars in series,
# taps t0 .. tN), ladder (with bits: ports term, b0 .. b(bits-1), out) or
# list (with bar_nets, a {top NET bottom NET} for each bar), optional ports
# (the taps that leave the string, all by default) and optional routing
# keys. Each unit end has its own Metal1 pad and vias;
# neighbouring ends of one net are joined by a Metal2 bus over them, and
# every port leaves its bus on Metal2 across the ring. With stub_stagger,
# each port on a side reaches that much farther than the one on its left,
# so that runs from the stub ends never meet. Room is left for a
# substrate ring on the ring net (vss).
proc pigtail::rppd_string {params} {
    variable rppd_defaults
    variable rppd_end
    variable rppd_contact
    variable rppd_contact_inset
    set params [take_params rppd_string $rppd_defaults $params {name w l mode}]
    set name [dict get $params name]
    set w [dict get $params w]
    set l [dict get $params l]
    set vss [dict get $params ring_net]

    # Take wmin and lmin from rppd_defaults in the kit's
    # libs.tech/magic/ihp-sg13g2-res.tcl
    set kit [sg13g2::rppd_defaults]
    check_length rppd_string w $w [dict get $kit wmin] "the kit's minimum for rppd"
    check_length rppd_string l $l [dict get $kit lmin] "the kit's minimum for rppd"

    # Bars and ports of the mode
    switch -- [dict get $params mode] {
        string {
            if {![dict exists $params units]} {error "pigtail::rppd_string: mode string needs units"}
            lassign [string_bars [dict get $params units] [dict get $params tap_prefix]] bars ports
        }
        ladder {
            if {![dict exists $params bits]} {error "pigtail::rppd_string: mode ladder needs bits"}
            lassign [ladder_bars [dict get $params bits]] bars ports
        }
        list {
            if {![dict exists $params bar_nets]} {error "pigtail::rppd_string: mode list needs bar_nets"}
            lassign [listed_bars [dict get $params bar_nets]] bars ports
        }
        default {error "pigtail: rppd_string mode is string, ladder or list, got '[dict get $params mode]'"}
    }

    # Bring out only the taps asked for. A long string needs this: Magic
    # refuses a command over 2048 characters, and the pins of every tap of
    # some 50 bars pass that in one property.
    if {[dict exists $params ports]} {
        foreach port [dict get $params ports] {
            if {$port ni $ports} {error "pigtail::rppd_string: the string has no tap $port"}
        }
        set ports [dict get $params ports]
    }
    set top_groups [end_groups $bars top]
    set bottom_groups [end_groups $bars bottom]

    new_cell $name
    set cell [rppd_cell $w $l]

    # Place the bars centred on x = 0, dummies included
    set pitch [expr {$w + [dict get $params bar_gap]}]
    set count [expr {[llength $bars] + 2}]
    set half_length [expr {$l / 2.0 + $rppd_end}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set xc [snap [expr {($i - ($count - 1) / 2.0) * $pitch}]]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${xc}um 0um
        identify [format "r%d%s" $i [expr {$i == 0 || $i == $count - 1 ? "D" : ""}]]

        # check the bar against the geometry assumed here
        lassign [box values] bx1 by1 bx2 by2
        if {abs(($bx2 - $bx1) - $w) > 0.006 || abs(($by2 - $by1) - 2 * $half_length) > 0.006} {
            error "pigtail: rppd bar $cell is [expr {$bx2 - $bx1}] x [expr {$by2 - $by1}] um, expected $w x [expr {2 * $half_length}] um"
        }
        lappend xs $xc
    }
    set unit_xs [lrange $xs 1 end-1]

    # Heights of the end buses, from the contact row outward; pads cover
    # the contacts by the 0.05 um of a Metal1 endcap (M1.c1)
    set pad_half [expr {$w / 2.0 - $rppd_contact_inset + 0.05}]
    set bus_inner [expr {$l / 2.0 + $rppd_contact - 0.05}]
    set bus_outer [expr {$bus_inner + [dict get $params bus_h]}]
    set bus_via [expr {($bus_inner + $bus_outer) / 2.0}]

    # Ring room around the poly and the buses
    set ring_gap [dict get $params ring_gap]
    set ring_w [dict get $params ring_w]
    set inner_left [expr {[lindex $xs 0] - $w / 2.0 - $ring_gap}]
    set inner_right [expr {[lindex $xs end] + $w / 2.0 + $ring_gap}]
    set inner_top [expr {max($bus_outer, $half_length) + $ring_gap}]
    set inner_bottom [expr {-$inner_top}]
    set base_reach [expr {$inner_top + $ring_w + [dict get $params port_reach]}]

    # Give every unit end the same pad and vias, so that no unit carries
    # more wiring than another; only Metal2 joins the ends of a net
    set via_half [expr {$pad_half - 0.1}]
    foreach xc $unit_xs {
        foreach sign {1 -1} {
            rect metal1 [expr {$xc - $pad_half}] [expr {$sign * $bus_inner}] \
                [expr {$xc + $pad_half}] [expr {$sign * $bus_outer}]
            rect via1 [expr {$xc - $via_half}] [expr {$sign * ($bus_via - 0.2)}] \
                [expr {$xc + $via_half}] [expr {$sign * ($bus_via + 0.2)}]
        }
    }

    # Draw the buses; each port leaves from its bus middle on Metal2
    set stub_half [expr {[dict get $params stub_w] / 2.0}]
    set pins {}
    foreach groups [list $top_groups $bottom_groups] sign {1 -1} {
        set reach $base_reach
        foreach group $groups {
            lassign $group net first last
            set x1 [expr {[lindex $unit_xs $first] - $pad_half}]
            set x2 [expr {[lindex $unit_xs $last] + $pad_half}]
            rect metal2 $x1 [expr {$sign * $bus_inner}] $x2 [expr {$sign * $bus_outer}]
            if {[lsearch -exact $ports $net] < 0} continue
            set xm [expr {([lindex $unit_xs $first] + [lindex $unit_xs $last]) / 2.0}]
            rect metal2 [expr {$xm - $stub_half}] [expr {$sign * $bus_via}] \
                [expr {$xm + $stub_half}] [expr {$sign * $reach}]
            lappend pins [list $net metal2 [expr {$sign > 0 ? "n" : "s"}] \
                [snap [expr {$xm - $stub_half}]] [snap [expr {min($sign * $bus_via, $sign * $reach)}]] \
                [snap [expr {$xm + $stub_half}]] [snap [expr {max($sign * $bus_via, $sign * $reach)}]]]
            set y_label [expr {$sign * ($reach - 0.2)}]
            port_label $net metal2 [expr {$xm - 0.1}] [expr {$y_label - 0.1}] \
                [expr {$xm + 0.1}] [expr {$y_label + 0.1}]
            set reach [expr {$reach + [dict get $params stub_stagger]}]
        }
    }

    # Tie both ends of each dummy to the middle of the ring on its side
    foreach xc [list [lindex $xs 0] [lindex $xs end]] edge [list \
            [expr {$inner_left - $ring_w / 2.0}] [expr {$inner_right + $ring_w / 2.0}]] {
        foreach sign {1 -1} {
            set x_inner [expr {$edge < $xc ? $xc + $pad_half : $xc - $pad_half}]
            rect metal1 $edge [expr {$sign * $bus_inner}] $x_inner [expr {$sign * $bus_outer}]
        }
    }

    # Leave the ring to guard_ring: record where it goes
    property pigtail_ring [list sub $inner_left $inner_bottom $inner_right $inner_top $ring_w $vss]
    property pigtail_pins $pins

    select clear
    return $name
}
