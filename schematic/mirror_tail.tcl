# Schematic of mirror_tail
source [file join [file dirname [info script]] netlist.tcl]

subckt mirror_tail "ref out vss" [list \
    [mos M9 ref ref vss vss m9] \
    [mos M8 out ref vss vss m8]]
