#!/usr/bin/env tclsh
# Operating-point sweeps of the low-voltage devices

namespace eval sweep {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Table columns, in file order
    variable columns {vgs vds vsb id_per_um gm_id gds_id gmb_gm ft_ghz
        cgd_per_um_ff cgg_per_um_ff cdb_per_um_ff vth vdsat}

    # Operating-point vectors written by each dc sweep; drain and bulk are
    # the node voltages, to prove that each alter took
    variable raw {drain bulk ids gm gds gmb cgg cgsol cgdol cgd cjd cbd vth vdss}

    # Full grid: VGS as start, stop and step; VDS and VSB as lists
    variable grid {
        vgs {0.20 1.20 0.02}
        vds {0.1 0.2 0.3 0.4 0.6 0.9 1.2}
        vsb {0 0.3 0.6}
    }

    # Corners: model section and temperature
    variable corners {
        tt {section mos_tt temp 27}
        ss {section mos_ss temp 85}
        ff {section mos_ff temp -40}
    }

    # Devices and lengths of the tile, in um
    variable tables {nmos 0.13 nmos 0.5 nmos 1.0 pmos 2.0}

    # Swept device: one finger of 5 um with pre_layout=0, the form in which
    # Magic writes every finger of a drawn device, so that the tables hold
    # the capacitances that an extracted netlist carries before its wiring
    variable width 5.0
    variable fingers 1
    variable form "pre_layout=0"
}

# Helpers
if {[info commands spice::run] eq ""} {
    source [file join $sweep::root sizing ngspice.tcl]
}
if {[info commands tables::load] eq ""} {
    source [file join $sweep::root sizing tables.tcl]
}

# Table name such as nmos_l0.13_tt
proc sweep::name {device length corner} {
    set text [expr {$length == round($length) ? [format %.1f $length] : [format %g $length]}]
    return ${device}_l${text}_$corner
}

# Full grid with the given entries replaced
proc sweep::grid_of {{changes {}}} {
    variable grid
    foreach key [dict keys $changes] {
        if {$key ni {vgs vds vsb}} {
            error "sweep: unknown grid entry '$key' (known: vgs vds vsb)"
        }
    }
    set result [dict merge $grid $changes]
    foreach axis {vds vsb} {
        if {[llength [dict get $result $axis]] == 0} {
            error "sweep: the $axis list is empty"
        }
        foreach value [dict get $result $axis] {
            if {![tables::is_number $value] || $value < 0} {
                error "sweep: $axis value '$value' is not a number of 0 or more"
            }
        }
    }
    return $result
}

# VGS points of a grid
proc sweep::vgs_points {grid} {
    lassign [dict get $grid vgs] start stop step
    foreach value [list $start $stop $step] {
        if {![tables::is_number $value]} {
            error "sweep: vgs entry '[dict get $grid vgs]' is not start, stop and step"
        }
    }
    if {$step <= 0 || $stop <= $start} {
        error "sweep: vgs needs start < stop and a positive step, not [dict get $grid vgs]"
    }
    set count [expr {round(($stop - $start) / $step) + 1}]
    if {abs($start + ($count - 1) * $step - $stop) > 1e-9} {
        error "sweep: vgs stop $stop is not a whole number of steps $step from $start"
    }
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [expr {$start + $i * $step}]
    }
    return $points
}

# Kit cell, instance path and polarity of a device
proc sweep::device {device} {
    switch -- $device {
        nmos {return {cell sg13_lv_nmos path n.xm1.nsg13_lv_nmos sign 1}}
        pmos {return {cell sg13_lv_pmos path n.xm1.nsg13_lv_pmos sign -1}}
    }
    error "sweep: unknown device '$device' (known: nmos pmos)"
}

# Model section and temperature of a corner
proc sweep::corner {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "sweep: unknown corner '$corner' (known: [dict keys $corners])"
    }
    return [dict get $corners $corner]
}

# Signed source value of a magnitude
proc sweep::signed {sign value} {
    if {$value == 0} {return 0}
    return [format %g [expr {$sign * $value}]]
}

# Deck of one table: a dc sweep of VGS for each VDS and VSB
proc sweep::deck {device length corner grid} {
    variable raw
    variable width
    variable fingers
    variable form
    set kind [sweep::device $device]
    set sign [dict get $kind sign]
    set path [dict get $kind path]
    set setting [corner $corner]
    if {![tables::is_number $length] || $length <= 0} {
        error "sweep: length '$length' is not a positive number"
    }

    # Source at 0 V; a PMOS gets negative gate and drain and a positive bulk
    lassign [dict get $grid vgs] start stop step
    set lines [list \
        "* [dict get $kind cell] L $length um at $corner, operating-point sweep" \
        ".lib cornerMOSlv.lib [dict get $setting section]" \
        ".temp [dict get $setting temp]" \
        [format "XM1 d g 0 b %s w=%gu l=%gu ng=%d %s" [dict get $kind cell] $width $length $fingers $form] \
        "Vd d 0 0" \
        "Vg g 0 0" \
        "Vb b 0 0" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=8"]

    # Keep only the vectors the table needs
    set saved {v(d) v(b)}
    foreach quantity [lrange $raw 2 end] {
        lappend saved "@$path\[$quantity\]"
    }
    lappend lines "save [join $saved]"

    # Sweep each line of the grid
    set number 0
    foreach vds [dict get $grid vds] {
        foreach vsb [dict get $grid vsb] {
            incr number
            lappend lines \
                "alter vd dc = [signed $sign $vds]" \
                "alter vb dc = [signed [expr {-$sign}] $vsb]" \
                "dc vg [signed $sign $start] [signed $sign $stop] [signed $sign $step]" \
                "let drain = v(d)" \
                "let bulk = v(b)"
            foreach quantity [lrange $raw 2 end] {
                lappend lines "let $quantity = @$path\[$quantity\]"
            }
            lappend lines "wrdata sweep_$number.txt [join $raw]" \
                "let rows = length(ids)" \
                "print rows"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Rows of one file written by wrdata: scale, then the raw vectors
proc sweep::read_sweep {path} {
    variable raw
    if {![file isfile $path]} {
        error "sweep: no sweep output $path"
    }
    set lines [split [string trim [spice::read_file $path]] \n]

    # Check the vector names
    set names [lrange [lindex $lines 0] 1 end]
    if {$names ne $raw} {
        error "sweep: $path names the vectors '$names', not '$raw'"
    }

    # Check each row
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $raw] + 1} {
            error "sweep: line $number of $path has [llength $fields] fields, not [expr {[llength $raw] + 1}]"
        }
        foreach field $fields {
            if {![tables::is_number $field]} {
                error "sweep: line $number of $path holds '$field', not a number"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# Table rows from one line of the grid
proc sweep::convert {rows device vds vsb points where} {
    variable width
    set sign [dict get [sweep::device $device] sign]

    # Check the VGS points
    if {[llength $rows] != [llength $points]} {
        error "sweep: $where holds [llength $rows] VGS points, the grid [llength $points]"
    }
    set result {}
    foreach fields $rows vgs $points {
        lassign $fields scale drain bulk ids gm gds gmb cgg cgsol cgdol cgd cjd cbd vth vdss
        set where_point [format "%s at vgs %g, vds %g, vsb %g" $where $vgs $vds $vsb]

        # Check the bias
        set found [list [expr {$sign * $scale}] [expr {$sign * $drain}] [expr {-$sign * $bulk}]]
        foreach value $found wanted [list $vgs $vds $vsb] axis {vgs vds vsb} {
            if {abs($value - $wanted) > 1e-6} {
                error "sweep: $where_point: $axis is [format %g $value] in the run"
            }
        }

        # Refuse values that would divide by zero
        set ids [expr {abs($ids)}]
        set gm [expr {abs($gm)}]
        set gate [expr {$cgg + $cgsol + $cgdol}]
        foreach {label value} [list ids $ids gm $gm "gate capacitance" $gate] {
            if {$value <= 0} {
                error "sweep: $where_point: $label is $value"
            }
        }

        # PSP's cgg and cgd are intrinsic only, so the overlaps cgsol and
        # cgdol are added. cdb is the junction cjd plus the intrinsic cbd,
        # which is most of it in triode; both match an .ac probe.
        # Columns per um of width; currents in uA, capacitances in fF
        lappend result [list $vgs $vds $vsb \
            [expr {$ids / $width * 1e6}] \
            [expr {$gm / $ids}] \
            [expr {abs($gds) / $ids}] \
            [expr {abs($gmb) / $gm}] \
            [expr {$gm / (2 * acos(-1) * $gate) / 1e9}] \
            [expr {($cgd + $cgdol) / $width * 1e15}] \
            [expr {$gate / $width * 1e15}] \
            [expr {($cjd + $cbd) / $width * 1e15}] \
            [expr {abs($vth)}] \
            [expr {abs($vdss)}]]
    }
    return $result
}

# Run one table's deck and return its rows
proc sweep::run {device length corner folder {grid {}}} {
    set grid [grid_of $grid]
    set points [vgs_points $grid]
    set deck [deck $device $length $corner $grid]
    set lines [expr {[llength [dict get $grid vds]] * [llength [dict get $grid vsb]]}]

    # Run and count the rows of each sweep
    set figures [spice::run $folder $deck {} rows]
    set counts [dict get $figures rows]
    if {[llength $counts] != $lines} {
        error "sweep: $folder ran [llength $counts] sweeps, not $lines"
    }

    # Read each sweep back
    set rows {}
    set number 0
    foreach vds [dict get $grid vds] {
        foreach vsb [dict get $grid vsb] {
            incr number
            set path [file join $folder sweep_$number.txt]
            set count [lindex $counts [expr {$number - 1}]]
            if {$count != [llength $points]} {
                error "sweep: sweep $number in $folder gave [format %g $count] points, the grid [llength $points]"
            }
            lappend rows {*}[convert [read_sweep $path] $device $vds $vsb $points $path]
        }
    }
    return $rows
}

# Write one table as CSV
proc sweep::write_table {path title rows} {
    variable columns
    set lines [list "# $title" [join $columns ,]]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "sweep: a row for $path has [llength $row] values, not [llength $columns]"
        }
        set fields {}
        foreach value [lrange $row 0 2] {
            lappend fields [format %.4f $value]
        }
        foreach value [lrange $row 3 end] {
            lappend fields [format %.7g $value]
        }
        lappend lines [join $fields ,]
    }
    lappend lines "# end: [llength $rows] rows"

    # Write through a temporary file, so a failed run leaves no table
    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $path.tmp $path
}

# Sweep one device, length and corner into a CSV; returns its path
proc sweep::table {device length corner out {grid {}} {work {}}} {
    global env
    variable root
    variable width
    variable fingers
    variable form
    if {$work eq ""} {set work [file join $root build sizing sweep]}

    # Default kit root as in the Makefile
    if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}

    # Run the sweep
    set name [name $device $length $corner]
    set setting [corner $corner]
    set start [clock milliseconds]
    set rows [run $device $length $corner [file join $work $name] $grid]

    # Write and read back the table
    set path [file join $out $name.csv]
    set title [format "%s L %g um, W %g um in %d fingers, %s, %s at %g C; written by sizing/sweep.tcl. %s" \
        [dict get [sweep::device $device] cell] $length $width $fingers $form \
        [dict get $setting section] [dict get $setting temp] \
        "Magnitudes; id in uA/um, gm_id and gds_id in 1/V, ft in GHz, capacitances in fF/um (cgg and cgd with overlap, cdb junction and intrinsic), voltages in V"]
    write_table $path $title $rows
    tables::load $path
    puts [format "sweep: %-14s %5d rows in %.1f s -> %s" $name [llength $rows] \
        [expr {([clock milliseconds] - $start) / 1000.0}] $path]
    return $path
}

# Every table of the tile
proc sweep::all {out {work {}}} {
    variable tables
    variable corners
    set start [clock milliseconds]
    set count [expr {[llength $tables] / 2 * [llength [dict keys $corners]]}]
    puts "sweep: $count tables into $out"
    set paths {}
    foreach {device length} $tables {
        foreach corner [dict keys $corners] {
            lappend paths [table $device $length $corner $out {} $work]
        }
    }
    puts [format "sweep: %d tables in %.1f s" [llength $paths] [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $paths
}

# Run as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $sweep::root build sizing tables]}]]
    if {[catch {sweep::all $out} message]} {
        puts stderr "sweep: stopped: $message"
        exit 1
    }
}
