# Schematic of bias
source [file join [file dirname [info script]] netlist.tcl]

# V-to-I device over its source resistor
set body [list [mos MVI x ctrl src vss mvi]]
set body [concat $body [rppd_series RVI src vss vss rvi]]

# PMOS mirror into the tail reference
lappend body [mos M12 x x vdd vdd m12] [mos M13 nb x vdd vdd m13]

# Tail reference M9 under a replica of the main device, whose drain gives
# M9's gate, so that M9's drain follows the balun's tail node
lappend body [mos MR nb vcm y vss mrep] [mos M9 y nb vss vss m9]

subckt bias "ctrl vcm nb vdd vss" $body
