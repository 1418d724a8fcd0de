# Schematic of cmim_array
source [file join [file dirname [info script]] netlist.tcl]

# Coupling capacitor from the input to the gates, and a 4:1 ratioed section
subckt cmim_array "gate in a_top a_bot b_top b_bot vss" [concat \
    [cmim CC gate in cunit 127] \
    [cmim CA a_top a_bot cunit 1] \
    [cmim CB b_top b_bot cunit 4]]
