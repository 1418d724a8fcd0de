# Schematic of mirror_bias_p
source [file join [file dirname [info script]] netlist.tcl]

subckt mirror_bias_p "ref out vdd" [list \
    [mos M12 ref ref vdd vdd m12] \
    [mos M13 out ref vdd vdd m13]]
