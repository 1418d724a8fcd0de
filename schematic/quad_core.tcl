# Schematic of quad_core
source [file join [file dirname [info script]] netlist.tcl]

subckt quad_core "outn outp in vref s vss" [list \
    [mos M4 outn in s vss m4] \
    [mos M6 outp vref s vss m6]]
