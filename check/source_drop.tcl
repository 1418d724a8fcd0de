#!/usr/bin/env tclsh
# Supply drop at the source terminals of extracted cells
#
# Run after a bench whose deck wrote every node voltage of an operating
# point with "print all > nodes.txt". It reads run.sp, cells.spice and
# nodes.txt in $SIGNOFF_DIR, or in -dir FOLDER with -deck FILE and -cells
# FILE[,FILE...] for other names. Each argument names an instance of the
# deck and the supply pin of its cell, as INSTANCE:PIN. For every
# transistor whose drain or source is a piece of that pin's net (tied-off
# dummies, whose gates sit on it too, left out), the terminal's voltage
# less the voltage where the pin meets the bench is taken, and the largest
# magnitude in mV is printed as source_drop_mv, once per instance.
# Anything that cannot be read or found fails.
source [file join [file dirname [info script]] extracted.tcl]

proc fail {message} {
    puts stderr "source_drop: $message"
    exit 1
}

# Top-level instances of a deck: name -> nodes and cell, lower case
proc deck_instances {path} {
    if {![file readable $path]} {fail "cannot read $path"}
    set handle [open $path r]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    set depth 0
    set instances [dict create]
    foreach line [split [string tolower $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {incr depth}
            .ends {incr depth -1}
            x* {
                if {$depth == 0} {
                    set nodes [lmap word [lrange $words 1 end] {
                        if {[string first = $word] >= 0} continue
                        set word
                    }]
                    dict set instances [lindex $words 0] $nodes
                }
            }
        }
    }
    return $instances
}

# Node voltages of "name = value" lines; a line of any other form, or a
# value that is not a finite number, fails
proc node_voltages {path} {
    if {![file readable $path]} {fail "cannot read $path"}
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set voltages [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            fail "unreadable line in $path: '$line'"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "$name in $path is not a finite number: $value"
        }
        dict set voltages [string tolower $name] $value
    }
    if {[dict size $voltages] == 0} {fail "no node voltage in $path"}
    return $voltages
}

# Largest drop in mV from an instance's pin to its transistors' terminals
proc worst_drop {instance pin cells instances voltages} {
    if {![dict exists $instances $instance]} {fail "no instance $instance in the deck"}
    set nodes [dict get $instances $instance]
    set cell [lindex $nodes end]
    set netlist ""
    set reasons {}
    foreach path $cells {
        if {[catch {extracted::read $path $cell} found]} {
            lappend reasons $found
        } else {
            set netlist $found
            break
        }
    }
    if {$netlist eq ""} {fail "no subcircuit $cell for $instance: [join $reasons {; }]"}
    set pins [lmap port [dict get $netlist ports] {string tolower $port}]
    set index [lsearch -exact $pins $pin]
    if {$index < 0} {fail "$cell has no pin $pin"}
    set outer [lindex $nodes $index]
    if {$outer in {0 gnd}} {
        set reference 0.0
    } elseif {[dict exists $voltages $outer]} {
        set reference [dict get $voltages $outer]
    } else {
        fail "no voltage of node $outer in the dump"
    }

    set worst ""
    foreach device [dict get $netlist devices] {
        if {![regexp {^sg13_(lv|hv)_(nmos|pmos)$} [dict get $device model]]} continue
        if {[extracted::on_net [string tolower [dict get $device g]] $pin]} continue
        foreach side {d s} {
            set node [string tolower [dict get $device $side]]
            if {![extracted::on_net $node $pin]} continue
            if {$node eq $pin} {
                set voltage $reference
            } else {
                set key $instance.$node
                if {![dict exists $voltages $key]} {
                    fail "no voltage of $key ([dict get $device name] of $cell) in the dump"
                }
                set voltage [dict get $voltages $key]
            }
            set drop [expr {abs($voltage - $reference) * 1000.0}]
            if {$worst eq "" || $drop > $worst} {set worst $drop}
        }
    }
    if {$worst eq ""} {fail "no transistor of $cell has a terminal on $pin"}
    return $worst
}

# Read the options
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set deck run.sp
set cells {cells.spice}
set pairs {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set argument [lindex $argv $i]
    switch -- $argument {
        -dir {set folder [lindex $argv [incr i]]}
        -deck {set deck [lindex $argv [incr i]]}
        -cells {set cells [split [lindex $argv [incr i]] ,]}
        default {
            if {[string index $argument 0] eq "-"} {fail "unknown option $argument"}
            lappend pairs $argument
        }
    }
}
if {[llength $pairs] == 0} {
    fail "usage: source_drop.tcl \[-dir FOLDER\] \[-deck FILE\] \[-cells FILE,...\] INSTANCE:PIN ..."
}

# Read the deck and the operating point
set paths [lmap path $cells {file join $folder $path}]
set instances [deck_instances [file join $folder $deck]]
set voltages [node_voltages [file join $folder nodes.txt]]

# Print the worst drop of each instance
foreach pair $pairs {
    if {[llength [split $pair :]] != 2} {fail "argument '$pair' is not INSTANCE:PIN"}
    lassign [split [string tolower $pair] :] instance pin
    set worst [worst_drop $instance $pin $paths $instances $voltages]
    puts [format "%s_source_drop_mv = %.4f" $instance $worst]
    puts [format "source_drop_mv = %.4f" $worst]
}
