#!/usr/bin/env tclsh
# Source drop script against a hand calculation and bad inputs
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl
source tests/common.tcl

set work build/tests/source_drop

# Run the script; returns {exit output}
proc drop {folder args} {
    set code [catch {exec tclsh check/source_drop.tcl -dir $folder -deck deck.sp -cells deck.sp {*}$args 2>@1} output]
    return [list $code $output]
}

# Two devices with their own source resistors to the pin, and a tied-off
# dummy whose net is pulled 100 mV up from da, which the script must leave out
proc cell_deck {ra rb} {
    return [join [list \
        "* source drop case" \
        [spice::models tt] \
        ".subckt dropcell da db g vss" \
        "X1 da g vss__a vss sg13_lv_nmos w=10u l=0.13u" \
        "X2 db g vss__b vss sg13_lv_nmos w=10u l=0.13u" \
        "Ra vss__a vss $ra" \
        "Rb vss__b vss $rb" \
        "X3 vss__c vss__c vss__c vss sg13_lv_nmos w=1u l=0.13u" \
        "Rc vss__c vss 1k" \
        "Rd g vss__c 7k" \
        ".ends" \
        "Xdut da db g vss dropcell" \
        "Vda da 0 0.6" \
        "Vdb db 0 0.4" \
        "Vg g 0 0.8" \
        "Vss vss 0 0" \
        ".control" \
        "op" \
        "print all > nodes.txt" \
        "let ia = -i(vda)" \
        "let ib = -i(vdb)" \
        "let dummy_mv = v(xdut.vss__c) * 1000" \
        "print ia ib dummy_mv" \
        ".endc" \
        ".end"] \n]
}

# Known drops, the larger on each device in turn
foreach {name ra rb} {larger_b 10 30 larger_a 30 10} {
    set folder $work/$name
    set run [spice::run $folder [cell_deck $ra $rb] {ia ib dummy_mv}]
    set hand [expr {1000.0 * max([dict get $run ia] * $ra, [dict get $run ib] * $rb)}]
    lassign [drop $folder xdut:vss] code output
    set found [regexp -line {^source_drop_mv = (\S+)$} $output -> figure]
    verdict [expr {$code == 0 && $found && abs($figure / $hand - 1) < 0.01}] known_$name \
        "(script [expr {$found ? $figure : "none"}] mV, hand [format %.4f $hand] mV from the device currents, dummy [format %.1f [dict get $run dummy_mv]] mV left out)"
}

# Bad inputs, each of which must fail
set good $work/larger_b
set bad $work/bad
file delete -force $bad
file mkdir $bad
file copy [file join $good deck.sp] [file join $bad deck.sp]

proc expect_failure {name folder args} {
    lassign [drop $folder {*}$args] code output
    verdict [expr {$code != 0}] $name "(exit $code: [lindex [split $output \n] 0])"
}

proc write_nodes {folder text} {
    set handle [open [file join $folder nodes.txt] w]
    puts $handle $text
    close $handle
}

expect_failure missing_nodes $bad xdut:vss
write_nodes $bad "vss = 0.0\nxdut.vss__a = 1.0e-03\nthis line is not a voltage"
expect_failure garbled_nodes $bad xdut:vss
write_nodes $bad "vss = 0.0\nxdut.vss__a = 1.0e-03"
expect_failure missing_piece $bad xdut:vss

# A NaN beside a real drop fails, whichever device it falls on
write_nodes $bad "vss = 0.0\nxdut.vss__a = nan\nxdut.vss__b = 2.0e-03\nxdut.vss__c = 0.1"
expect_failure nan_first $bad xdut:vss
write_nodes $bad "vss = 0.0\nxdut.vss__a = 2.0e-03\nxdut.vss__b = -nan\nxdut.vss__c = 0.1"
expect_failure nan_second $bad xdut:vss

expect_failure unknown_instance $good xnone:vss
expect_failure unknown_pin $good xdut:vdd
expect_failure pin_without_device $good xdut:g
expect_failure missing_cells $good -cells absent.spice xdut:vss
expect_failure no_argument $good
finish
