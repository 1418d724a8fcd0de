#!/usr/bin/env tclsh
# Balun gm/ID check

namespace eval gmid {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Balun devices held to moderate inversion, and the limit
    variable devices {m4 m5 m6 m7 m10 m11}
    variable limit 14

    # Operating-point figures printed for each device
    variable quantities {gm ids vgs vds vsb}
}

# Names of every figure the deck prints
proc gmid::figures {} {
    variable devices
    variable quantities
    set names {}
    foreach device $devices {
        lappend names gmid_$device
        foreach quantity $quantities {
            lappend names ${quantity}_$device
        }
    }
    return $names
}

# Balun deck at tt, control at 0.7 V, printing the operating point
proc gmid::deck {{sizes_file ""}} {
    variable devices
    variable quantities
    set lines [list op]
    foreach device $devices {

        # Copy the device's figures out of the op vectors
        foreach quantity $quantities {
            lappend lines "let ${quantity}_$device = [decks::op xa.x$device $quantity]"
        }
        lappend lines "let gmid_$device = gm_$device / ids_$device"
        lappend lines "print gmid_$device [lmap quantity $quantities {format %s_%s $quantity $device}]"
    }
    return [decks::balun tt 1.0 [join $lines \n] $sizes_file]
}

# The six gm/ID figures of an ngspice log as a dict device -> gm/ID. A
# missing, doubled or unreadable figure stops the caller. Inside the
# namespace this name hides Tcl's read; files are read with spice::read_file.
proc gmid::read {log {where log}} {
    variable devices
    set names [lmap device $devices {format gmid_%s $device}]
    set figures [spice::parse_figures $log $names $where]
    set values [dict create]
    foreach device $devices {
        dict set values $device [dict get $figures gmid_$device]
    }
    return $values
}

# Operating point of one device in an ngspice log: gm, ids, vgs, vds, vsb
proc gmid::bias {log device {where log}} {
    variable quantities
    set names [lmap quantity $quantities {format %s_%s $quantity $device}]
    set figures [spice::parse_figures $log $names $where]
    set point [dict create]
    foreach quantity $quantities {
        dict set point $quantity [dict get $figures ${quantity}_$device]
    }
    return $point
}

# The least gm/ID of a dict device -> gm/ID, and whether every value is
# strictly above the limit
proc gmid::check {values limit} {
    if {[dict size $values] == 0} {
        error "gmid: no devices to check"
    }
    if {![string is double -strict $limit]} {
        error "gmid: limit is not a number: $limit"
    }
    set least_device ""
    set least_value ""
    set pass 1
    dict for {device value} $values {

        # Refuse a value that is no finite number
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "gmid: gm/ID of $device is not a number: $value"
        }

        # Keep the least, and fail at or below the limit
        if {$least_device eq "" || $value < $least_value} {
            set least_device $device
            set least_value $value
        }
        if {!($value > $limit)} {
            set pass 0
        }
    }
    return [dict create least_device $least_device least_value $least_value pass $pass]
}

# Run the deck in a folder and return the log text; the log stays there
proc gmid::run {folder {sizes_file ""}} {
    spice::run $folder [deck $sizes_file] [figures]
    return [spice::read_file [file join $folder run.log]]
}

# Script: run at tt, print the table, exit 1 at or below the limit.
# Usage: tclsh sizing/gmid_check.tcl ?sizes_file?
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set sizes_file [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : ""}]
    cd $gmid::root
    source sizing/ngspice.tcl
    source sizing/decks.tcl
    set folder build/sizing/gmid

    # Run the balun
    puts "gmid: balun at tt, control 0.7 V, run in $folder"
    set log [gmid::run $folder $sizes_file]
    set values [gmid::read $log $folder]

    # Print one row per device
    puts [format "%-7s %8s %6s" device gm/ID limit]
    dict for {device value} $values {
        set mark [expr {$value > $gmid::limit ? "" : "  at or below"}]
        puts [format "%-7s %8.3f %6g%s" $device $value $gmid::limit $mark]
    }

    # Report the least and exit on the verdict
    set result [gmid::check $values $gmid::limit]
    puts "gmid_least_device = [dict get $result least_device]"
    puts "gmid_least = [dict get $result least_value]"
    exit [expr {[dict get $result pass] ? 0 : 1}]
}
