# Schematic of pair_load
source [file join [file dirname [info script]] netlist.tcl]

# Drains at vdd, sources at the outputs, gates through RD4 outside this cell
subckt pair_load "outp outn gp gn vdd vss" [list \
    [mos M10 vdd gp outp vss m10] \
    [mos M11 vdd gn outn vss m11]]
