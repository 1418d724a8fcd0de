# Schematic of input_bias
source [file join [file dirname [info script]] netlist.tcl]

# Common-mode divider and its decoupling; vcm is also the reference gates' node
set body [concat \
    [rppd_series RCT vdd vcm vss rcm_top] \
    [rppd_series RCB vcm vss vss rcm_bottom] \
    [cmim CD vcm vss cunit [dict get $sizes cdec units]]]

# Input coupling capacitor and the gates' bias resistor
set body [concat $body \
    [cmim CC g in cunit [dict get $sizes ccouple units]] \
    [rppd_series RB g vcm vss rbias]]

subckt input_bias "in g vcm vdd vss" $body
