# Schematic of switch_row
source [file join [file dirname [info script]] netlist.tcl]

set bits 5
set ports {}
for {set k 0} {$k < $bits} {incr k} {lappend ports code$k bn$k bp$k leg$k}

# Bit inverters and PMOS switch halves, as the trim DAC has them
subckt switch_row [concat [lsort -dictionary $ports] legt th tl vdd vss] [switch_half pmos $bits mip msp]
