# Matched-device layout generators for IHP SG13G2
package provide pigtail 0.1

namespace eval pigtail {
    # Unit cells already made in this Magic session, by parameter key
    variable unit_cells [dict create]

    # Geometry of the kit's fet generator (topc 1, botc 0). Columns sit at
    # l + 0.38 um pitch about the cell origin, and the diffusion is centred
    # 0.095 um below it to leave room for the top gate contacts.
    variable column_extra 0.38
    variable diff_offset 0.095
    variable contact_inset 0.07

    # Least unit width whose drain pads meet the Metal1 area rule; a quad,
    # a pair and both mirrors were clean in DRC at 0.435 um and a quad was
    # not at 0.43 um
    variable drain_pad_w_min 0.435

    # Half widths of a contact and of the kit's Metal1 over a contact
    # column, and the length kept at the kit's width at each end of a
    # column, which clears a drain column's via1 cut (um)
    variable contact_half 0.08
    variable column_half 0.13
    variable column_end_kept 0.34

    # Width of a drain riser on Metal2 (um)
    variable drain_riser_w 0.2

    # N-well beyond the outer edge of an n-well ring (um)
    variable nwell_overlap 0.3

    # Routing defaults (um)
    variable defaults {
        unit_gap 0.3
        track_w 0.4
        track_space 0.3
        shield_space 1.2
        drain_space 0.3
        source_strips 0
        source_track_w 0.8
        group_gap 0.35
        strap_w 0.6
        strap_space 0.4
        ring_w 0.6
        ring_gap 0.6
        port_reach 0.6
        dummy_nf 2
    }
}

# Basic drawing

proc pigtail::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc pigtail::box_um {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc pigtail::rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# One via cut region of 0.2 um, centred on (x, y)
proc pigtail::via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Label a port on metal, in the box given
proc pigtail::port_label {name layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Parameters with library defaults filled in
proc pigtail::with_defaults {params} {
    variable defaults
    return [dict merge $defaults $params]
}

# Parameters of a generator: its own defaults over the library's, the
# caller's over both, and every required key present
proc pigtail::take_params {generator own params required} {
    set params [dict merge [with_defaults $own] $params]
    foreach key $required {
        if {![dict exists $params $key]} {error "pigtail::$generator: needs $key"}
    }
    return $params
}

# Make (once) a cell of the kit's device generator and return its name
proc pigtail::kit_cell {key device args} {
    variable unit_cells
    if {![dict exists $unit_cells $key]} {
        dict set unit_cells $key [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    return [dict get $unit_cells $key]
}

# Start a fresh top cell of the given name
proc pigtail::new_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "pigtail: cell $name is already drawn in this session"
    }
    cellname create $name
    load $name
    box values 0 0 0 0
}

# Load the rest of the package
set pigtail::dir [file dirname [info script]]
foreach part {units array rings rppd cmim compose switches} {
    source [file join $pigtail::dir $part.tcl]
}
