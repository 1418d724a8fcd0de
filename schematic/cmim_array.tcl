# Schematic of cmim_array
source [file join [file dirname [info script]] netlist.tcl]

# Coupling capacitor from the input to the gates, and the ratioed section
subckt cmim_array "gate in a_top a_bot b_top b_bot vss" [concat \
    [cmim CC gate in cunit [dict get $sizes ccouple units]] \
    [cmim CA a_top a_bot cunit [dict get $sizes cratio a]] \
    [cmim CB b_top b_bot cunit [dict get $sizes cratio b]]]
