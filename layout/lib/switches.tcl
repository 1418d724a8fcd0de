# Switch rows of an R-2R DAC

namespace eval pigtail {
    # Net names of a switch row: bit k drives code$k, its inverted bit
    # inverted$k and its buffered bit buffered$k; leg k ends on leg$k, the
    # termination on term, and the legs switch to high or low
    variable switch_defaults {
        code code
        inverted bn
        buffered bp
        leg leg
        term legt
        high th
        low tl
    }
}

# Devices of one leg of a switch row: {name units {g NET d NET s NET}} each.
# A set bit joins its leg to high; the termination is held on low.
proc pigtail::switch_leg {params leg} {
    set nmos [expr {[dict get $params type] eq "nmos"}]
    set rail [expr {$nmos ? "vss" : "vdd"}]
    set supply [expr {$nmos ? "vdd" : "vss"}]
    set high [dict get $params high]
    set low [dict get $params low]
    set switch_units [dict get $params switch_units]
    set inverter_units [dict get $params inverter_units]
    if {$leg eq "t"} {
        set end [dict get $params term]
        return [list \
            [list high_t $switch_units [list g $rail d $end s $high]] \
            [list low_t $switch_units [list g $supply d $end s $low]]]
    }
    if {![regexp {^[0-9]+$} $leg]} {
        error "pigtail::switch_row: a leg is a bit number or t, got '$leg'"
    }
    set code [dict get $params code]$leg
    set inverted [dict get $params inverted]$leg
    set buffered [dict get $params buffered]$leg
    set end [dict get $params leg]$leg
    set on_high [expr {$nmos ? $buffered : $inverted}]
    set on_low [expr {$nmos ? $inverted : $buffered}]
    return [list \
        [list invert_$leg $inverter_units [list g $code d $inverted s $rail]] \
        [list buffer_$leg $inverter_units [list g $inverted d $buffered s $rail]] \
        [list high_$leg $switch_units [list g $on_high d $end s $high]] \
        [list low_$leg $switch_units [list g $on_low d $end s $low]]]
}

# One type's halves of the transmission gates of an R-2R DAC, with the two
# inverters of each bit, drawn from one unit in rows.
#
# params: name type w l nf switch_units inverter_units rows (a list of rows,
# each a list of legs: a bit number or t for the termination), optional net
# names and routing keys. Each leg's units sit together in its row; every
# row has a dummy at each end. Bit k's inverters turn code$k into its
# inverted and buffered bits, which drive the gates. The ring is a
# substrate ring for nmos and an n-well ring for pmos.
proc pigtail::switch_row {params} {
    variable switch_defaults
    set params [dict merge $switch_defaults $params]
    foreach key {name type w l nf switch_units inverter_units rows} {
        if {![dict exists $params $key]} {error "pigtail::switch_row: needs $key"}
    }
    check_count switch_row switch_units [dict get $params switch_units]
    check_count switch_row inverter_units [dict get $params inverter_units]
    check_array switch_row [dict merge $params {nets {}}]

    # Give every device a letter; D stays the dummy
    set letters [split ABCEFGHIJKLMNOPQRSTUVWXYZ ""]
    set devices [dict create]
    set rows {}
    set seen {}
    foreach row [dict get $params rows] {
        set units ""
        foreach leg $row {
            if {$leg in $seen} {error "pigtail::switch_row: leg $leg is listed twice"}
            lappend seen $leg
            foreach device [switch_leg $params $leg] {
                lassign $device device_name count nets
                if {[dict size $devices] >= [llength $letters]} {
                    error "pigtail::switch_row: more than [llength $letters] devices"
                }
                set letter [lindex $letters [dict size $devices]]
                dict set devices $letter $nets
                append units [string repeat $letter $count]
            }
        }
        if {$units eq ""} {error "pigtail::switch_row: a row has no legs"}
        lappend rows "D${units}D"
    }
    dict set params rows $rows
    dict set params devices $devices
    return [matched_array $params]
}

# Switch row of size-table devices: the switch halves and the inverters
# must share one unit
proc pigtail::table_switch_row {sizes switch inverter params} {
    set unit [common_unit $sizes [list $switch $inverter]]
    dict unset unit units
    dict set unit switch_units [dict get $sizes $switch units]
    dict set unit inverter_units [dict get $sizes $inverter units]
    return [switch_row [dict merge $unit $params]]
}

namespace eval pigtail {
    # Net names of a hold switch: the switch joins input to held while
    # clock is high; the clock's inverters give inverted and delayed
    variable hold_defaults {
        input det_out
        held det_held
        clock sample
        inverted sample_n
        delayed sample_d
    }
}

# Devices of one type's half of a hold switch: {name units {g NET d NET s
# NET}} each. The dummy on held turns on only after this type's switch has
# turned off: the NMOS dummy from the inverted clock, the PMOS dummy from
# the delayed clock, since the PMOS switch turns off one inverter late.
proc pigtail::hold_devices {params} {
    set nmos [expr {[dict get $params type] eq "nmos"}]
    set rail [expr {$nmos ? "vss" : "vdd"}]
    set input [dict get $params input]
    set held [dict get $params held]
    set clock [dict get $params clock]
    set inverted [dict get $params inverted]
    set delayed [dict get $params delayed]
    set switch_units [dict get $params switch_units]
    set inverter_units [dict get $params inverter_units]
    return [list \
        [list invert $inverter_units [list g $clock d $inverted s $rail]] \
        [list buffer $inverter_units [list g $inverted d $delayed s $rail]] \
        [list switch [expr {$switch_units / 2}] [list g [expr {$nmos ? $clock : $inverted}] d $input s $held]] \
        [list dummy [expr {$switch_units / 2}] [list g [expr {$nmos ? $inverted : $delayed}] d $held s $held]] \
        [list switch [expr {$switch_units / 2}] [list g [expr {$nmos ? $clock : $inverted}] d $input s $held]]]
}

# One type's half of a track-and-hold switch, drawn from one unit in one
# row with a dummy at each end: the switch from input to held, a dummy
# switch of half its units with both ends on held, and this type's halves
# of the clock's inverter and of the buffer after it.
#
# params: name type w l nf switch_units (even) inverter_units, optional net
# names and routing keys. The switch's halves sit on either side of the
# dummy. The ring is a substrate ring for nmos and an n-well ring for pmos.
proc pigtail::hold_switch {params} {
    variable hold_defaults
    set params [dict merge $hold_defaults $params]
    foreach key {name type w l nf switch_units inverter_units} {
        if {![dict exists $params $key]} {error "pigtail::hold_switch: needs $key"}
    }
    check_count hold_switch switch_units [dict get $params switch_units]
    check_count hold_switch inverter_units [dict get $params inverter_units]
    if {[dict get $params switch_units] % 2 != 0} {
        error "pigtail::hold_switch: switch_units must be even for a dummy of half the switch, got [dict get $params switch_units]"
    }
    check_array hold_switch [dict merge $params {nets {}}]

    # Give each device a letter, the switch's two halves one. Letters set
    # the track order, so held takes the source track nearest the row and
    # the rail's track lies beyond it.
    set letters {dummy A switch B invert E buffer F}
    set devices [dict create]
    set units ""
    foreach device [hold_devices $params] {
        lassign $device device_name count nets
        set letter [dict get $letters $device_name]
        dict set devices $letter $nets
        append units [string repeat $letter $count]
    }
    dict set params rows [list "D${units}D"]
    dict set params devices $devices

    # Keep held off the clocks' side of the row: the switch takes held at
    # its source, the dummy takes its drain down to the source track, and
    # every riser stops at its own track, so that no clock riser runs
    # beside or across a held riser or track
    dict set params riser_span 0
    dict set params tied_down 1
    return [matched_array $params]
}

# Hold switch of size-table devices: the switch, its dummy and both
# inverters must share one unit, and the dummy must be half the switch
proc pigtail::table_hold_switch {sizes switch dummy inverter buffer params} {
    set unit [common_unit $sizes [list $switch $dummy $inverter $buffer]]
    set switch_units [dict get $sizes $switch units]
    if {2 * [dict get $sizes $dummy units] != $switch_units} {
        error "pigtail::table_hold_switch: $dummy has [dict get $sizes $dummy units] units, not half of the $switch_units of $switch"
    }
    if {[dict get $sizes $buffer units] != [dict get $sizes $inverter units]} {
        error "pigtail::table_hold_switch: $buffer and $inverter differ in units"
    }
    dict unset unit units
    dict set unit switch_units $switch_units
    dict set unit inverter_units [dict get $sizes $inverter units]
    return [hold_switch [dict merge $unit $params]]
}
