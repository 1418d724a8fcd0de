# Schematic of bias
source [file join [file dirname [info script]] netlist.tcl]

# V-to-I device over its source resistor
set body [list [mos MVI x ctrl src vss mvi]]
set body [concat $body [rppd_series RVI src vss vss rvi]]

# PMOS mirror: its output hands the balun's tail mirror its reference
# current at ib
lappend body [mos M12 x x vdd vdd m12] [mos M13 ib x vdd vdd m13]

subckt bias "ctrl ib vdd vss" $body
