# Unit transistors and rows

# Size checks

# Refuse a count that is not a whole number of 1 or more
proc pigtail::check_count {generator key value} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "pigtail::$generator: $key must be a whole number of 1 or more, got '$value'"
    }
}

# Refuse a length that is not a number, lies below the minimum, or is off
# the 0.005 um grid
proc pigtail::check_length {generator key value minimum reason} {
    if {![string is double -strict $value]} {
        error "pigtail::$generator: $key must be a length in um, got '$value'"
    }
    if {$value < $minimum - 1e-9} {
        error "pigtail::$generator: $key $value um is below [format %g $minimum] um, $reason"
    }
    set steps [expr {$value / 0.005}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "pigtail::$generator: $key $value um is off the 0.005 um grid"
    }
}

# Refuse a finger count that is neither 1 nor even. A single finger has
# its source on the left column and its drain on the right, so its gate
# rises at the left column only.
proc pigtail::check_fingers {generator key value} {
    if {![regexp {^[1-9][0-9]*$} $value] || ($value % 2 != 0 && $value != 1)} {
        error "pigtail::$generator: $key must be 1 or an even finger count, got '$value'"
    }
}

# Refuse a unit device that the kit's generator would not draw as the
# routing here expects
proc pigtail::check_unit {generator type w l nf} {
    if {$type ni {nmos pmos}} {
        error "pigtail::$generator: type must be nmos or pmos, got '$type'"
    }

    # Take wmin and lmin from sg13_lv_nmos_defaults and sg13_lv_pmos_defaults
    # in the kit's libs.tech/magic/ihp-sg13g2-fet.tcl
    set kit [sg13g2::sg13_lv_${type}_defaults]
    check_length $generator w $w [dict get $kit wmin] "the kit's minimum for sg13_lv_$type"
    check_length $generator l $l [dict get $kit lmin] "the kit's minimum for sg13_lv_$type"

    # Refuse a dogboned unit. Below contact_size + 2 diff_surround (ruleset in
    # ihp-sg13g2.tcl) the kit's mos_device moves the diffusion contacts out,
    # off the columns that unit_geometry gives the routing.
    set rules $sg13g2::ruleset
    set straight [expr {[dict get $rules contact_size] + 2 * [dict get $rules diff_surround]}]
    check_length $generator w $w $straight "the narrowest diffusion that the kit draws without a dogbone, which the routing here needs"

    # Refuse a unit whose drain pads break the Metal1 area rule (M1.d)
    variable drain_pad_w_min
    check_length $generator w $w $drain_pad_w_min "below which the drain pads under the via1 cuts break the Metal1 area rule"
    check_fingers $generator nf $nf
}

# Refuse an array whose units or keys cannot be drawn
proc pigtail::check_array {generator params} {
    set params [with_defaults $params]
    foreach key {name type w l nf nets} {
        if {![dict exists $params $key]} {error "pigtail::$generator: needs $key"}
    }
    check_unit $generator [dict get $params type] [dict get $params w] \
        [dict get $params l] [dict get $params nf]
    check_fingers $generator dummy_nf [dict get $params dummy_nf]
}

# Make (once) a unit device from the kit's generator and return its cell
# name. Via1 goes on the odd columns only (the drain side), one cut at the
# top of each column; the even columns are left on Metal1 for the source
# bar below the unit. Active units then have their column Metal1 narrowed
# to the contact width, because beside the next column over the whole
# finger it is the largest coupling between drain and source. Source
# columns keep the kit's width where strips of via1 cuts land on them.
proc pigtail::unit_cell {type w l nf {dummy 0} {strips 0}} {
    check_unit unit_cell $type $w $l $nf
    set drain_vias [expr {$dummy ? 0 : -1}]
    set device [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos} $type]
    set key [list $type $w $l $nf $dummy $strips]
    variable unit_cells
    set made [dict exists $unit_cells $key]
    # A unit with strips keeps Metal1 that one without them loses, and the
    # kit names a cell by its parameters alone, so the strips go into the
    # parameters to give each kind its own cell
    set variant [expr {$strips ? [list pigtail_strips 1] : {}}]
    set cell [kit_cell $key $device \
        w $w l $l nf $nf topc 1 botc 0 conn_gates 1 \
        viagate 0 viadrn 0 viasrc $drain_vias doports 0 guard 0 {*}$variant]
    if {!$made && !$dummy} {narrow_columns $cell [unit_geometry $w $l $nf] $strips}
    return $cell
}

# Narrow the Metal1 over every contact column of a unit cell to the contact
# width, between its ends; the ends keep the kit's width, since on a narrow
# unit the kit's Metal1 stops flush with the end contacts and encloses them
# from the sides only (M1.c1)
proc pigtail::narrow_columns {cell geo strips} {
    variable contact_half
    variable column_half
    variable column_end_kept
    set parent [cellname list self]
    load $cell
    lassign [dict get $geo contact] c1 c2
    set bottom [expr {$c1 + $column_end_kept}]
    set top [expr {$c2 - $column_end_kept}]
    set i 0
    foreach x [dict get $geo columns] {
        if {!($i % 2 == 0 && $strips) && $top > $bottom} {
            foreach side {-1 1} {
                box_um [expr {$x + $side * $contact_half}] $bottom [expr {$x + $side * $column_half}] $top
                erase metal1
            }
        }
        incr i
    }
    load $parent
}

# Local geometry of a unit (y up, gate contacts on top)
proc pigtail::unit_geometry {w l nf} {
    variable column_extra
    variable diff_offset
    variable contact_inset
    set pitch [expr {$l + $column_extra}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {($i - $nf / 2.0) * $pitch}]
    }
    set diff_top [expr {$w / 2.0 - $diff_offset}]
    set diff_bot [expr {-$w / 2.0 - $diff_offset}]
    set half_width [expr {[lindex $columns end] + 0.08 + $contact_inset}]
    return [dict create pitch $pitch columns $columns \
        diff_top $diff_top diff_bot $diff_bot half_width $half_width \
        gate_bar [list [expr {$diff_top + 0.115}] [expr {$diff_top + 0.325}]] \
        source_bar [list [expr {$diff_bot - 0.42}] [expr {$diff_bot - 0.21}]] \
        contact [list [expr {$diff_bot + $contact_inset}] [expr {$diff_top - $contact_inset}]]]
}

# Row placement

# Place one row of units. Letters name devices; D is a dummy. Returns a list
# of placed units: {letter x_origin}.
proc pigtail::place_row {params row y0 flip row_index} {
    set type [dict get $params type]
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set dummy_nf [dict get $params dummy_nf]
    set gap [dict get $params unit_gap]

    set active [unit_geometry $w $l $nf]
    set dummy [unit_geometry $w $l $dummy_nf]
    set orientation [expr {$flip ? "v" : "0"}]

    # total width, so that the row is centred on x = 0
    set total 0.0
    foreach letter [split $row ""] {
        set g [expr {$letter eq "D" ? $dummy : $active}]
        set total [expr {$total + 2 * [dict get $g half_width] + $gap}]
    }
    set x [expr {-($total - $gap) / 2.0}]

    set placed {}
    set index 0
    foreach letter [split $row ""] {
        set is_dummy [expr {$letter eq "D"}]
        set g [expr {$is_dummy ? $dummy : $active}]
        set cell [unit_cell $type $w $l [expr {$is_dummy ? $dummy_nf : $nf}] $is_dummy \
            [dict get $params source_strips]]
        set half [dict get $g half_width]
        set xc [snap [expr {$x + $half}]]
        box values 0 0 0 0
        getcell $cell $orientation child 0 0 parent ${xc}um [snap $y0]um
        identify [format "u%d_%d%s" $row_index $index $letter]
        lappend placed [list $letter $xc $is_dummy]
        set x [expr {$x + 2 * $half + $gap}]
        incr index
    }
    return $placed
}

# Size-table entries of devices drawn from one unit: the first entry, once
# every listed key agrees
proc pigtail::common_unit {sizes devices {keys {type w l nf}}} {
    foreach device $devices {
        if {![dict exists $sizes $device]} {
            error "pigtail::common_unit: no size for $device"
        }
        if {[dict exists $sizes $device units]} {
            check_count common_unit "$device units" [dict get $sizes $device units]
        }
    }
    set first [dict get $sizes [lindex $devices 0]]
    foreach device [lrange $devices 1 end] {
        foreach key $keys {
            if {[dict get $sizes $device $key] ne [dict get $first $key]} {
                error "pigtail: [lindex $devices 0] and $device differ in $key"
            }
        }
    }
    return $first
}
