# Schematic of switch_row
source [file join [file dirname [info script]] netlist.tcl]

set bits 5
set body {}
set ports {}

# Bit inverters and switch halves of each bit
for {set k 0} {$k < $bits} {incr k} {
    lappend body [mos MPA$k bn$k code$k vdd vdd mip] [mos MPB$k bp$k bn$k vdd vdd mip]
    lappend body [mos MPH$k leg$k bn$k th vdd msp] [mos MPL$k leg$k bp$k tl vdd msp]
    lappend ports code$k bn$k bp$k leg$k
}

# Termination: low half held on, high half off
lappend body [mos MPHT legt vdd th vdd msp] [mos MPLT legt vss tl vdd msp]

subckt switch_row [concat [lsort -dictionary $ports] legt th tl vdd vss] $body
