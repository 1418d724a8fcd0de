# Schematic of tail_device
source [file join [file dirname [info script]] netlist.tcl]

subckt tail_device "nb s vss" [list [mos M8 s nb vss vss m8]]
